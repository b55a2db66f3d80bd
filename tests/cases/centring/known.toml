[[spec]]
name = "trim_centred_irr"
figure = "trim.irr_min_db"
min = 35

[[spec]]
name = "im3_centred_ss_cold"
figure = "im3.im3_dbc"
max = -40
corners = ["ss_cold"]
at = {code = 29}

[[spec]]
name = "cm_phase_margin_centred_ss_cold"
figure = "cmloop.pm_min_deg"
min = 55
corners = ["ss_cold"]
at = {code = 29}

[[spec]]
name = "im3_centred_ff_hot"
figure = "im3.im3_dbc"
max = -40
corners = ["ff_hot"]
at = {code = 4}

[[spec]]
name = "gain_trim_ends"
figure = "ac.gain_min_db"
min = 0
corners = ["tt"]
at = {code = [0, 31]}
