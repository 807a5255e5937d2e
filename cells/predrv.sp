* predrv: code gating, tapered gate drive, leg enables and balancing dummy
.subckt predrv m mb rp rpb fp fpb tog rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 idle
+ pcal0 pcal1 pcal2 pcal3 pcal4 pcal5 ncal0 ncal1 ncal2 ncal3 ncal4 ncal5
+ gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3 gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 keep vdd vss cw=0.15f

* Every gate signal is one gate and three inverters away from its input, and each side starts
* from the complement of the other, so P and N cross together and all groups keep the main delay.

* main, 32 units a side
xpm mb vdd gpm vdd vss predrv_nandpath n1=11 p1=7 n2=18 p2=23 n3=59 p3=76 n4=195 p4=255 cw={cw} $ fan-out about 3.3 a stage from 1 fF into 32 units
xnm m vdd gnm vdd vss predrv_nandpath n1=11 p1=7 n2=18 p2=23 n3=59 p3=76 n4=195 p4=255 cw={cw} $ same as side P

* rise enables
xriseb0 rise0 riseb0 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xriseb1 rise1 riseb1 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xriseb2 rise2 riseb2 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xriseb3 rise3 riseb3 vdd vss predrv_inv n=1 p=1 cw={cw} $ static

* rise groups
xpr0 rpb riseb0 gpr0 vdd vss predrv_norpath n1=1 p1=2 n2=2 p2=3 n3=3 p3=4 n4=12 p4=16 cw={cw} $ two-unit taper, padded below
xpr1 rpb riseb1 gpr1 vdd vss predrv_norpath n1=1 p1=2 n2=2 p2=2 n3=4 p3=4 n4=12 p4=16 cw={cw} $ tuned to the main delay at tt, ss and ff
xpr2 rpb riseb2 gpr2 vdd vss predrv_norpath n1=2 p1=4 n2=2 p2=2 n3=8 p3=8 n4=24 p4=32 cw={cw} $ tuned to the main delay at tt, ss and ff
xpr3 rpb riseb3 gpr3 vdd vss predrv_norpath n1=2 p1=4 n2=5 p2=7 n3=14 p3=20 n4=49 p4=64 cw={cw} $ a quarter of the main taper
xnr0 rp riseb0 gnr0 vdd vss predrv_norpath n1=1 p1=2 n2=2 p2=3 n3=3 p3=4 n4=12 p4=16 cw={cw} $ same as side P
xnr1 rp riseb1 gnr1 vdd vss predrv_norpath n1=1 p1=2 n2=2 p2=2 n3=4 p3=4 n4=12 p4=16 cw={cw} $ same as side P
xnr2 rp riseb2 gnr2 vdd vss predrv_norpath n1=2 p1=4 n2=2 p2=2 n3=8 p3=8 n4=24 p4=32 cw={cw} $ same as side P
xnr3 rp riseb3 gnr3 vdd vss predrv_norpath n1=2 p1=4 n2=5 p2=7 n3=14 p3=20 n4=49 p4=64 cw={cw} $ same as side P

* fall groups
xpf0 fp fall0 gpf0 vdd vss predrv_nandpath n1=2 p1=1 n2=2 p2=2 n3=3 p3=4 n4=12 p4=16 cw={cw} $ two-unit taper, padded below
xpf1 fp fall1 gpf1 vdd vss predrv_nandpath n1=2 p1=2 n2=1 p2=2 n3=3 p3=4 n4=12 p4=16 cw={cw} $ tuned to the main delay at tt, ss and ff
xpf2 fp fall2 gpf2 vdd vss predrv_nandpath n1=2 p1=2 n2=2 p2=4 n3=6 p3=8 n4=24 p4=32 cw={cw} $ tuned to the main delay at tt, ss and ff
xpf3 fp fall3 gpf3 vdd vss predrv_nandpath n1=3 p1=2 n2=6 p2=7 n3=15 p3=18 n4=49 p4=64 cw={cw} $ a quarter of the main taper
xnf0 fpb fall0 gnf0 vdd vss predrv_nandpath n1=2 p1=1 n2=2 p2=2 n3=3 p3=4 n4=12 p4=16 cw={cw} $ same as side P
xnf1 fpb fall1 gnf1 vdd vss predrv_nandpath n1=2 p1=2 n2=1 p2=2 n3=3 p3=4 n4=12 p4=16 cw={cw} $ same as side P
xnf2 fpb fall2 gnf2 vdd vss predrv_nandpath n1=2 p1=2 n2=2 p2=4 n3=6 p3=8 n4=24 p4=32 cw={cw} $ same as side P
xnf3 fpb fall3 gnf3 vdd vss predrv_nandpath n1=3 p1=2 n2=6 p2=7 n3=15 p3=18 n4=49 p4=64 cw={cw} $ same as side P

* one-unit padding
* The one-unit groups use the two-unit taper and carry one unit of dummy data gates. A taper
* sized for one unit is mostly wire load, and its delay then moves by 2 to 3 ps against the main
* path between ss and ff.
xpr0pad gpr0 vdd vss predrv_gateload np=30 nn=22 cw={cw} $ data gates of one unit
xnr0pad gnr0 vdd vss predrv_gateload np=30 nn=22 cw={cw} $ data gates of one unit
xpf0pad gpf0 vdd vss predrv_gateload np=30 nn=22 cw={cw} $ data gates of one unit
xnf0pad gnf0 vdd vss predrv_gateload np=30 nn=22 cw={cw} $ data gates of one unit

* balancing dummy
* tog moves in every UI where the data does not. The two copies of the main path and their
* capacitors draw the same charge per tog edge as both main paths do per data edge, which the
* block testbench measures at about 91 fC at tt.
xtogb tog togb vdd vss predrv_inv n=3 p=4 cw={cw} $ about the edge block's output stage
xdp togb vdd dummyp vdd vss predrv_nandpath n1=11 p1=7 n2=18 p2=23 n3=59 p3=76 n4=195 p4=255 cw={cw} $ copy of the main path
xdn tog vdd dummyn vdd vss predrv_nandpath n1=11 p1=7 n2=18 p2=23 n3=59 p3=76 n4=195 p4=255 cw={cw} $ copy of the main path
Cdummyp dummyp vss {75f*cscale} $ 32 units of data gates, trimmed to the measured charge
Cdummyn dummyn vss {75f*cscale} $ 32 units of data gates, trimmed to the measured charge

* leg enables
xidle idle pd6 vdd vss predrv_inv n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpu6 pd6 pu6 vdd vss predrv_inv n=2 p=2 cw={cw} $ static, sized for settling, not speed
xkeep pd6 keep vdd vss predrv_inv n=1 p=1 cw={cw} $ three small keeper gates a side
xpu0 pcal0 pd6 pu0 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpu1 pcal1 pd6 pu1 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpu2 pcal2 pd6 pu2 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpu3 pcal3 pd6 pu3 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpu4 pcal4 pd6 pu4 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpu5 pcal5 pd6 pu5 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpd0 ncal0 pd6 pd0 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpd1 ncal1 pd6 pd1 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpd2 ncal2 pd6 pd2 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpd3 ncal3 pd6 pd3 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpd4 ncal4 pd6 pd4 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpd5 ncal5 pd6 pd5 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
.ends predrv

* gated taper, NAND first
* Low-threshold devices throughout the tapers, because with regular ones a 16 ps emphasis pulse
* reached only a third to half of the swing at the unit gates at tt.
.subckt predrv_nandpath in en out vdd vss n1=1 p1=1 n2=1 p2=1 n3=1 p3=1 n4=1 p4=1 cw=0.15f
Nup1 stage1 in vdd vdd pmos_lvt l=20n nfin={p1} $ set per group
Nupen stage1 en vdd vdd pmos_lvt l=20n nfin={p1} $ same as the data device
Ndn1 stage1 in stack vss nmos_lvt l=20n nfin={n1} $ data on top, nearest the output
Ndnen stack en vss vss nmos_lvt l=20n nfin={n1} $ same as the data device
Nup2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin={p2} $ set per group
Ndn2 stage2 stage1 vss vss nmos_lvt l=20n nfin={n2} $ set per group
Nup3 stage3 stage2 vdd vdd pmos_lvt l=20n nfin={p3} $ set per group
Ndn3 stage3 stage2 vss vss nmos_lvt l=20n nfin={n3} $ set per group
Nup4 out stage3 vdd vdd pmos_lvt l=20n nfin={p4} $ set per group
Ndn4 out stage3 vss vss nmos_lvt l=20n nfin={n4} $ set per group
Cw_stack stack vss {cw*cscale} $ wire estimate
Cw_stage1 stage1 vss {cw*cscale} $ wire estimate
Cw_stage2 stage2 vss {cw*cscale} $ wire estimate
Cw_stage3 stage3 vss {cw*cscale} $ wire estimate
Cw_out out vss {cw*cscale} $ wire estimate
.ends predrv_nandpath

* gated taper, NOR first
.subckt predrv_norpath in enb out vdd vss n1=1 p1=1 n2=1 p2=1 n3=1 p3=1 n4=1 p4=1 cw=0.15f
Nupen stack enb vdd vdd pmos_lvt l=20n nfin={p1} $ same as the data device
Nup1 stage1 in stack vdd pmos_lvt l=20n nfin={p1} $ data nearest the output
Ndn1 stage1 in vss vss nmos_lvt l=20n nfin={n1} $ set per group
Ndnen stage1 enb vss vss nmos_lvt l=20n nfin={n1} $ same as the data device
Nup2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin={p2} $ set per group
Ndn2 stage2 stage1 vss vss nmos_lvt l=20n nfin={n2} $ set per group
Nup3 stage3 stage2 vdd vdd pmos_lvt l=20n nfin={p3} $ set per group
Ndn3 stage3 stage2 vss vss nmos_lvt l=20n nfin={n3} $ set per group
Nup4 out stage3 vdd vdd pmos_lvt l=20n nfin={p4} $ set per group
Ndn4 out stage3 vss vss nmos_lvt l=20n nfin={n4} $ set per group
Cw_stack stack vss {cw*cscale} $ wire estimate
Cw_stage1 stage1 vss {cw*cscale} $ wire estimate
Cw_stage2 stage2 vss {cw*cscale} $ wire estimate
Cw_stage3 stage3 vss {cw*cscale} $ wire estimate
Cw_out out vss {cw*cscale} $ wire estimate
.ends predrv_norpath

* dummy data gates
.subckt predrv_gateload in vdd vss np=1 nn=1 cw=0.15f
Nup drain in vdd vdd pmos_rvt l=20n nfin={np} $ set per instance
Ndn drain in vss vss nmos_rvt l=20n nfin={nn} $ set per instance
Cw_drain drain vss {cw*cscale} $ wire estimate
.ends predrv_gateload

* inverter
.subckt predrv_inv in out vdd vss n=1 p=1 cw=0.15f
Nup out in vdd vdd pmos_rvt l=20n nfin={p} $ set per instance
Ndn out in vss vss nmos_rvt l=20n nfin={n} $ set per instance
Cw_out out vss {cw*cscale} $ wire estimate
.ends predrv_inv

* static NAND
.subckt predrv_nand a b out vdd vss n=1 p=1 cw=0.15f
Nupa out a vdd vdd pmos_rvt l=20n nfin={p} $ set per instance
Nupb out b vdd vdd pmos_rvt l=20n nfin={p} $ set per instance
Ndna out a stack vss nmos_rvt l=20n nfin={n} $ set per instance
Ndnb stack b vss vss nmos_rvt l=20n nfin={n} $ set per instance
Cw_stack stack vss {cw*cscale} $ wire estimate
Cw_out out vss {cw*cscale} $ wire estimate
.ends predrv_nand

* static AND
.subckt predrv_and a b out vdd vss n=1 p=1 cw=0.15f
Nupa outb a vdd vdd pmos_rvt l=20n nfin=1 $ drives the output inverter only
Nupb outb b vdd vdd pmos_rvt l=20n nfin=1 $ drives the output inverter only
Ndna outb a stack vss nmos_rvt l=20n nfin=1 $ drives the output inverter only
Ndnb stack b vss vss nmos_rvt l=20n nfin=1 $ drives the output inverter only
Nup out outb vdd vdd pmos_rvt l=20n nfin={p} $ set per instance
Ndn out outb vss vss nmos_rvt l=20n nfin={n} $ set per instance
Cw_stack stack vss {cw*cscale} $ wire estimate
Cw_outb outb vss {cw*cscale} $ wire estimate
Cw_out out vss {cw*cscale} $ wire estimate
.ends predrv_and
