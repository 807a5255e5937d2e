* Wire load on every local net, doubled for the wire study
.param cw=0.30f
