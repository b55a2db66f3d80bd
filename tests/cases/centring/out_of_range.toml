[[spec]]
name = "im3_centred_ss_cold"
corners = ["ss_cold"]
at = {code = 32}
