include = "signoff/gilda.limits.toml"

[[spec]]
name = "energy"
figure = "lane.energy_pj"
max = 0.9
unit = "pJ/b"
corners = ["tt"]
reason = "energy is judged at typical only"
about = "Energy at 16 Gb/s"
