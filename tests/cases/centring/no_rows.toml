[[spec]]
name = "gain_trim_ends"
corners = ["tt"]
at = {code = [0, 31]}
