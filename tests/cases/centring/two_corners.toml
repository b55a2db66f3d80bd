[[spec]]
name = "im3_centred_ss_cold"
corners = ["ss_cold", "ff_hot"]
at = {code = 30}
