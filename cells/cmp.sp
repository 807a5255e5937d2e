* cmp: StrongARM comparator of the impedance calibration, with input-order swap and 6-bit offset trim
.subckt cmp inp inn clk swap t0 t1 t2 t3 t4 t5 th out vdd vss cw=0.15f

* Every device draws its own threshold offset whatever its size, so the input pair alone gives
* about 21 mV of offset sigma. We do not fight that with area. The trim cancels it, and the
* sizes below set speed, trim step and linearity.

* input-order swap
Nswap_n swapb swap vss vss nmos_rvt l=20n nfin=1 $ static select, minimum size
Nswap_p swapb swap vdd vdd pmos_rvt l=20n nfin=1 $ static select, minimum size
Npass_pa_n inp swapb ina vss nmos_rvt l=20n nfin=2 $ both halves conduct at VDD/2, kickback settles in 20 ps
Npass_pa_p inp swap ina vdd pmos_rvt l=20n nfin=2 $ both halves conduct at VDD/2, kickback settles in 20 ps
Npass_nb_n inn swapb inb vss nmos_rvt l=20n nfin=2 $ equal to the other gates
Npass_nb_p inn swap inb vdd pmos_rvt l=20n nfin=2 $ equal to the other gates
Npass_na_n inn swap ina vss nmos_rvt l=20n nfin=2 $ equal to the other gates
Npass_na_p inn swapb ina vdd pmos_rvt l=20n nfin=2 $ equal to the other gates
Npass_pb_n inp swap inb vss nmos_rvt l=20n nfin=2 $ equal to the other gates
Npass_pb_p inp swapb inb vdd pmos_rvt l=20n nfin=2 $ equal to the other gates

* StrongARM
Ntail tail clk vss vss nmos_rvt l=20n nfin=4 $ as wide as one input device, the pair sets the current
Nina xa ina tail vss nmos_slvt l=20n nfin=4 $ slvt for overdrive at VDD/2, keeps the trim steps even, 4 fins for 0.75 ns at ss
Ninb xb inb tail vss nmos_slvt l=20n nfin=4 $ slvt for overdrive at VDD/2, keeps the trim steps even, 4 fins for 0.75 ns at ss
Nlatn_a oa ob xa vss nmos_rvt l=20n nfin=2 $ regeneration, its offset divided by the integration gain
Nlatn_b ob oa xb vss nmos_rvt l=20n nfin=2 $ regeneration, its offset divided by the integration gain
Nlatp_a oa ob vdd vdd pmos_rvt l=20n nfin=2 $ regeneration, matches the NMOS pair
Nlatp_b ob oa vdd vdd pmos_rvt l=20n nfin=2 $ regeneration, matches the NMOS pair
Npre_oa oa clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge has tens of ns, minimum size
Npre_ob ob clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge has tens of ns, minimum size
Npre_xa xa clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge has tens of ns, minimum size
Npre_xb xb clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge has tens of ns, minimum size

* integrating capacitors
* They dilute the trim units to about 2.2 mV a code at ss, under the replica's 2.5 mV, so the
* offset left after the trim stays under one replica code. The x nodes then fall slowly, which
* also raises the gain ahead of the latch and shrinks the latch's share of the offset.
Cint_a xa vss {11f*cscale}
Cint_b xb vss {11f*cscale}

* offset trim
* Bit k switches 2^k units onto xa when set and onto xb when clear; a fixed unit on xb puts the
* balance at code 32. A unit is 0.1 fF, one fin of switch, one fin of park device and one wire
* load, so every parasitic of an element scales with its weight and the steps stay even across
* the 31 to 32 carry. An element that is off is parked at VDD, so its node has a defined state.
Ntrim_inv0_n tb0 t0 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_inv0_p tb0 t0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_inv1_n tb1 t1 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_inv1_p tb1 t1 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_inv2_n tb2 t2 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_inv2_p tb2 t2 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_inv3_n tb3 t3 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_inv3_p tb3 t3 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_inv4_n tb4 t4 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_inv4_p tb4 t4 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_inv5_n tb5 t5 vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_inv5_p tb5 t5 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_sw_a0 ca0 tb0 xa vdd pmos_rvt l=20n nfin=1 $ one unit
Ntrim_sw_b0 cb0 t0 xb vdd pmos_rvt l=20n nfin=1 $ one unit
Ntrim_sw_a1 ca1 tb1 xa vdd pmos_rvt l=20n nfin=2 $ two units
Ntrim_sw_b1 cb1 t1 xb vdd pmos_rvt l=20n nfin=2 $ two units
Ntrim_sw_a2 ca2 tb2 xa vdd pmos_rvt l=20n nfin=4 $ four units
Ntrim_sw_b2 cb2 t2 xb vdd pmos_rvt l=20n nfin=4 $ four units
Ntrim_sw_a3 ca3 tb3 xa vdd pmos_rvt l=20n nfin=8 $ eight units
Ntrim_sw_b3 cb3 t3 xb vdd pmos_rvt l=20n nfin=8 $ eight units
Ntrim_sw_a4 ca4 tb4 xa vdd pmos_rvt l=20n nfin=16 $ sixteen units
Ntrim_sw_b4 cb4 t4 xb vdd pmos_rvt l=20n nfin=16 $ sixteen units
Ntrim_sw_a5 ca5 tb5 xa vdd pmos_rvt l=20n nfin=32 $ thirty-two units
Ntrim_sw_b5 cb5 t5 xb vdd pmos_rvt l=20n nfin=32 $ thirty-two units
Ntrim_sw_af caf vdd xa vdd pmos_rvt l=20n nfin=1 $ fixed unit, always off on xa
Ntrim_sw_bf cbf vss xb vdd pmos_rvt l=20n nfin=1 $ fixed unit, always on on xb
Ntrim_park_a0 ca0 t0 vdd vdd pmos_rvt l=20n nfin=1 $ one unit
Ntrim_park_b0 cb0 tb0 vdd vdd pmos_rvt l=20n nfin=1 $ one unit
Ntrim_park_a1 ca1 t1 vdd vdd pmos_rvt l=20n nfin=2 $ two units
Ntrim_park_b1 cb1 tb1 vdd vdd pmos_rvt l=20n nfin=2 $ two units
Ntrim_park_a2 ca2 t2 vdd vdd pmos_rvt l=20n nfin=4 $ four units
Ntrim_park_b2 cb2 tb2 vdd vdd pmos_rvt l=20n nfin=4 $ four units
Ntrim_park_a3 ca3 t3 vdd vdd pmos_rvt l=20n nfin=8 $ eight units
Ntrim_park_b3 cb3 tb3 vdd vdd pmos_rvt l=20n nfin=8 $ eight units
Ntrim_park_a4 ca4 t4 vdd vdd pmos_rvt l=20n nfin=16 $ sixteen units
Ntrim_park_b4 cb4 tb4 vdd vdd pmos_rvt l=20n nfin=16 $ sixteen units
Ntrim_park_a5 ca5 t5 vdd vdd pmos_rvt l=20n nfin=32 $ thirty-two units
Ntrim_park_b5 cb5 tb5 vdd vdd pmos_rvt l=20n nfin=32 $ thirty-two units
Ntrim_park_af caf vss vdd vdd pmos_rvt l=20n nfin=1 $ fixed unit, always parked
Ntrim_park_bf cbf vdd vdd vdd pmos_rvt l=20n nfin=1 $ fixed unit, never parked
Ctrim_a0 ca0 vss {0.1f*cscale}
Ctrim_b0 cb0 vss {0.1f*cscale}
Ctrim_a1 ca1 vss {0.2f*cscale}
Ctrim_b1 cb1 vss {0.2f*cscale}
Ctrim_a2 ca2 vss {0.4f*cscale}
Ctrim_b2 cb2 vss {0.4f*cscale}
Ctrim_a3 ca3 vss {0.8f*cscale}
Ctrim_b3 cb3 vss {0.8f*cscale}
Ctrim_a4 ca4 vss {1.6f*cscale}
Ctrim_b4 cb4 vss {1.6f*cscale}
Ctrim_a5 ca5 vss {3.2f*cscale}
Ctrim_b5 cb5 vss {3.2f*cscale}
Ctrim_af caf vss {0.1f*cscale}
Ctrim_bf cbf vss {0.1f*cscale}

* half-step trim element
* th is high only for the trim's last decision, which then sits half a code above the SAR's code,
* and is low in every other decision and after the trim. It switches like bit 0 at half its weight.
* One fin is the smallest switch, so its junctions weigh more than half a unit's, and the capacitor
* is cut to 0.025 fF to bring the step back to half a code (0.51 at ss, 0.58 with 0.05 fF).
Ntrim_inv_h_n thb th vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_inv_h_p thb th vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Ntrim_sw_ah cah thb xa vdd pmos_rvt l=20n nfin=1 $ minimum size, one fin more than half a unit's
Ntrim_sw_bh cbh th xb vdd pmos_rvt l=20n nfin=1 $ minimum size, one fin more than half a unit's
Ntrim_park_ah cah th vdd vdd pmos_rvt l=20n nfin=1 $ minimum size, equal on both sides
Ntrim_park_bh cbh thb vdd vdd pmos_rvt l=20n nfin=1 $ minimum size, equal on both sides
Ctrim_ah cah vss {0.025f*cscale} $ a quarter unit, as the switch and park fins add about a quarter
Ctrim_bh cbh vss {0.025f*cscale} $ a quarter unit, as the switch and park fins add about a quarter

* set-reset latch
* The inverters load oa and ob alike in every state and are reset by the precharge, so the
* last decision does not pull on the next one. The NOR pair holds out through the precharge.
Nset_a_p sa oa vdd vdd pmos_rvt l=20n nfin=1 $ light, equal load on both outputs
Nset_a_n sa oa vss vss nmos_rvt l=20n nfin=1 $ light, equal load on both outputs
Nset_b_p sb ob vdd vdd pmos_rvt l=20n nfin=1 $ light, equal load on both outputs
Nset_b_n sb ob vss vss nmos_rvt l=20n nfin=1 $ light, equal load on both outputs
Nnor_q_p1 pq sb vdd vdd pmos_rvt l=20n nfin=2 $ two in series, matches the NMOS pull-down
Nnor_q_p2 q qb pq vdd pmos_rvt l=20n nfin=2 $ two in series, matches the NMOS pull-down
Nnor_q_n1 q sb vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nnor_q_n2 q qb vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nnor_qb_p1 pqb sa vdd vdd pmos_rvt l=20n nfin=2 $ two in series, matches the NMOS pull-down
Nnor_qb_p2 qb q pqb vdd pmos_rvt l=20n nfin=2 $ two in series, matches the NMOS pull-down
Nnor_qb_n1 qb sa vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nnor_qb_n2 qb q vss vss nmos_rvt l=20n nfin=1 $ minimum size
Nout_p out qb vdd vdd pmos_rvt l=20n nfin=2 $ drives the synchroniser flop and its wire
Nout_n out qb vss vss nmos_rvt l=20n nfin=2 $ drives the synchroniser flop and its wire

* wire load
* A trim element's wire grows with its weight, as it would in an array of unit cells.
Cw_swapb swapb vss {cw*cscale}
Cw_ina ina vss {cw*cscale}
Cw_inb inb vss {cw*cscale}
Cw_tail tail vss {cw*cscale}
Cw_xa xa vss {cw*cscale}
Cw_xb xb vss {cw*cscale}
Cw_oa oa vss {cw*cscale}
Cw_ob ob vss {cw*cscale}
Cw_tb0 tb0 vss {cw*cscale}
Cw_tb1 tb1 vss {cw*cscale}
Cw_tb2 tb2 vss {cw*cscale}
Cw_tb3 tb3 vss {cw*cscale}
Cw_tb4 tb4 vss {cw*cscale}
Cw_tb5 tb5 vss {cw*cscale}
Cw_ca0 ca0 vss {cw*cscale}
Cw_cb0 cb0 vss {cw*cscale}
Cw_ca1 ca1 vss {2*cw*cscale}
Cw_cb1 cb1 vss {2*cw*cscale}
Cw_ca2 ca2 vss {4*cw*cscale}
Cw_cb2 cb2 vss {4*cw*cscale}
Cw_ca3 ca3 vss {8*cw*cscale}
Cw_cb3 cb3 vss {8*cw*cscale}
Cw_ca4 ca4 vss {16*cw*cscale}
Cw_cb4 cb4 vss {16*cw*cscale}
Cw_ca5 ca5 vss {32*cw*cscale}
Cw_cb5 cb5 vss {32*cw*cscale}
Cw_thb thb vss {cw*cscale}
Cw_cah cah vss {0.5*cw*cscale}
Cw_cbh cbh vss {0.5*cw*cscale}
Cw_caf caf vss {cw*cscale}
Cw_cbf cbf vss {cw*cscale}
Cw_sa sa vss {cw*cscale}
Cw_sb sb vss {cw*cscale}
Cw_pq pq vss {cw*cscale}
Cw_pqb pqb vss {cw*cscale}
Cw_q q vss {cw*cscale}
Cw_qb qb vss {cw*cscale}
Cw_out out vss {cw*cscale}
.ends cmp
