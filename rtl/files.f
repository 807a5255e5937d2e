rtl/gilda_sync.sv
rtl/gilda_prbs.sv
rtl/gilda_ser32to8.sv
rtl/gilda_regs.sv
rtl/gilda_zcal.sv
rtl/gilda_ctrl.sv
rtl/gilda_seq.sv
rtl/gilda_logic.sv
