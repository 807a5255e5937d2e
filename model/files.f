model/gilda_params.sv
model/gilda_random.sv
model/gilda_phases.sv
model/gilda_div2.sv
model/gilda_serializer.sv
model/gilda_pulse.sv
model/gilda_driver.sv
model/gilda_channel.sv
model/gilda_optics.sv
model/gilda_supply.sv
model/gilda_calibration.sv
model/gilda_model.sv
