[[spec]]
name = "im3_centred_ss_cold"
corners = ["ff_hot"]
at = {code = 3}
