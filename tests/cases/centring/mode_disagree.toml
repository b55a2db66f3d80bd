[[spec]]
name = "irr_mode_ff_hot"
figure = "ac_mode.irr_min_db"
min = 42
corners = ["ff_hot"]
at = {mode = 1, code = 1}

[[spec]]
name = "gain_mode_ff_hot"
figure = "ac_mode.gain_min_db"
min = 0
corners = ["ff_hot"]
at = {mode = 1, code = 2}
