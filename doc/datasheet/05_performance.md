## Performance

Every row of the specification is listed at each corner where it is judged, with its limit, the
figure, the margin (positive when met) and what made it. Transistor figures come from the
schematic netlist, and model figures are estimates under 20 uA rms of optical noise and 0.3 ps
rms of jitter on each phase edge.

<!-- rows -->

![eye at tt](../plots/eye_tt.png)
![eye at ss](../plots/eye_ss.png)
![eye at ff](../plots/eye_ff.png)

The bathtub comes from the model bench's noise-free waveform at each corner (`bench/plot_bathtub.py`).

![model bathtub](../plots/bathtub.png)
![training at tt](../plots/training_tt.png)
![impedance margin](../plots/zout_margin.png)
