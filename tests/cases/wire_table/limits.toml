# two rows of the limits' form: one at every corner, one at ss only
[[spec]]
name = "td_low"
figure = "dline.td_min_ps"
max = 16
unit = "ps"

[[spec]]
name = "zout_samples"
figure = "zcal.samples"
min = 30
unit = "samples"
corners = ["ss"]
reason = "a test row judged at ss alone"

[[spec]]
name = "flow_drc"
figure = "flow.drc_violations"
max = 0
unit = "violations"
