* Wire load on every local net, the standard estimate
.param cw=0.15f
