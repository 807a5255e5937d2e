# Limits of a stand-in project for the datasheet generator's test.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 95
params = {rscale = 1.2, cscale = 1.2}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -5
params = {rscale = 0.8, cscale = 0.8}

[[spec]]
name = "eye_height"
figure = "lane.eye_height_ma"
min = 2.0
unit = "mA"
corners = ["ss"]
reason = "the slow corner alone, as the row states"
about = "Optical-output eye height"

[[spec]]
name = "ripple"
figure = "lane.ripple_mv"
max = 40
unit = "mV"
about = "On-die supply ripple, peak to peak"
