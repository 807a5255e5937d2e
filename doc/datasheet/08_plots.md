## Plots

The eyes are the lane bench's optical eyes at tt, ss and ff, as equivalent VCSEL current, from the
clean-clone CI of 3f3f9b7 (schematic), copied by `bench/copy_eyes.py`.

![eye at tt](../../plots/eye_tt.png)
![eye at ss](../../plots/eye_ss.png)
![eye at ff](../../plots/eye_ff.png)

The bathtub is the model's statistical eye at each corner, a model estimate under the stated noise
and jitter, drawn by `bench/plot_bathtub.py` from the model bench's noise-free waveforms of the same
run.

![model bathtub](../../plots/bathtub.png)

The training trace is the emphasis search on the model at tt, on the committed typical parameters
(`make training`, committed in 9d67d8f).

![training at tt](../../plots/training_tt.png)

The impedance margin comes from the zcal bench in the clean-clone CI of 3f3f9b7 (schematic), drawn
by `bench/plot_zcal.py`: each sample's worst side and state, with all units driving alike and the
lane's own steady states together. `make zcal` redraws it from a new run.

![impedance margin](../../plots/zout_margin.png)

The wire-load margin plot comes from the doubled-wire study (Wire load, below), drawn by
`bench/wire_table.py`.

<!-- plots if present plots/wire_margin.png -->
