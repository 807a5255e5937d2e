[[spec]]
name = "td_monotonic"
figure = "dline.nonmonotonic"
max = 0
unit = "steps"
