[[spec]]
name = "irr_mode_ff_hot"
figure = "ac_mode.irr_min_db"
min = 42
corners = ["ff_hot"]
at = {code = 1}
