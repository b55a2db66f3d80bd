[[spec]]
name = "im3_centred_ss_cold"
figure = "im3.im3_dbc"
max = -40
corners = ["ss_cold"]
at = {code = 25}

[[spec]]
name = "irr_mode_tt"
figure = "ac_mode.irr_min_db"
min = 42
corners = ["tt"]
at = {mode = 1, code = 17}

[[spec]]
name = "gain_mode_ss_cold"
figure = "ac_mode.gain_min_db"
min = 0
corners = ["ss_cold"]
at = {mode = 1, code = 30}

[[spec]]
name = "irr_mode_ff_hot"
figure = "ac_mode.irr_min_db"
min = 42
corners = ["ff_hot"]
at = {mode = 1, code = 1}
