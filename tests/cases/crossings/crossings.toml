kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 1.32
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.32}

[[corner]]
name = "ff_hot_vddd_low"
process = "ff"
vdd = 1.32
temp = 70
params = {vddd = 1.08}

[[spec]]
name = "pd_current"
figure = "pd.idd_na"
max = 100
unit = "nA"
about = "power-down current"

[[spec]]
name = "reset_loop_pm"
figure = "reset_loop.pm_deg"
min = 45
corners = ["ss_cold_high"]
reason = "one corner"
unit = "deg"
about = "phase margin"

[[spec]]
name = "scene_load"
figure = "scene.t_cross_us"
stretch = true
at = {iph_idle = ["0", "373p"]}
unit = "us"
about = "darkest crossing"
