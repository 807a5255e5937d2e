* balance: the predriver's balancing dummy, driven by tog in every UI where the data does not move
* A cell of its own beside the predriver, so that the static fits and the block benches, which
* hold tog still, solve the predriver without it. Its gates are the predriver's, under their own
* names, so the cell's netlist stands alone.

.subckt balance tog rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 on_dummy vdd vss cw=0.15f size=1

* tog moves in every UI where the data does not, and each of its edges charges one of two copies:
* a taper into the data gates of units, as a data edge charges the unit gates through the
* predriver. Gate loads follow VDD and the devices at every corner, where an ideal capacitor
* followed cscale. The emphasis segments are gated by the code bits, so the dummy's charge follows
* the codes as the pulses do. size scales every load and taper in whole fins; at 0 every device
* keeps one fin, because the models refuse nfin=0, so hold on_dummy low for no dummy at all.

* first stages
xtogb tog togb vdd vss balance_inv n=3 p=4 cw={cw} $ about the edge cell's output stage
xdp1 tog on_dummy dp1 vdd vss balance_nand2f na=40 nb=40 pa=28 pb=28 cw={cw} $ gated first stage, tog's load as before
xdn1 togb on_dummy dn1 vdd vss balance_nand2f na=40 nb=40 pa=28 pb=28 cw={cw} $ same as the first copy

* copies
xdp dp1 rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 vdd vss balance_copy s={size} cw={cw}
xdn dn1 rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 vdd vss balance_copy s={size} cw={cw}
.ends balance

* one copy of the dummy
.subckt balance_copy in rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 vdd vss s=1 cw=0.15f
+ main=94 seg=1.3
.func fins(count) {max(1,floor(count*s+0.5))}

* taper
xt2 in t2 vdd vss balance_invf n={fins(80)} p={fins(112)} cw={cw} $ fan-out 4
xt3 t2 t3 vdd vss balance_invf n={fins(320)} p={fins(450)} cw={cw} $ drives the main loads in about a data edge's time

* main loads, twelve equal parts of under eight units each
xgm1 t3 vdd vss balance_gateload np={fins(30*main/12)} nn={fins(22*main/12)} cw={cw} $ a twelfth of the main load
xgm2 t3 vdd vss balance_gateload np={fins(30*main/12)} nn={fins(22*main/12)} cw={cw} $ a twelfth of the main load
xgm3 t3 vdd vss balance_gateload np={fins(30*main/12)} nn={fins(22*main/12)} cw={cw} $ a twelfth of the main load
xgm4 t3 vdd vss balance_gateload np={fins(30*main/12)} nn={fins(22*main/12)} cw={cw} $ a twelfth of the main load
xgm5 t3 vdd vss balance_gateload np={fins(30*main/12)} nn={fins(22*main/12)} cw={cw} $ a twelfth of the main load
xgm6 t3 vdd vss balance_gateload np={fins(30*main/12)} nn={fins(22*main/12)} cw={cw} $ a twelfth of the main load
xgm7 t3 vdd vss balance_gateload np={fins(30*main/12)} nn={fins(22*main/12)} cw={cw} $ a twelfth of the main load
xgm8 t3 vdd vss balance_gateload np={fins(30*main/12)} nn={fins(22*main/12)} cw={cw} $ a twelfth of the main load
xgm9 t3 vdd vss balance_gateload np={fins(30*main/12)} nn={fins(22*main/12)} cw={cw} $ a twelfth of the main load
xgm10 t3 vdd vss balance_gateload np={fins(30*main/12)} nn={fins(22*main/12)} cw={cw} $ a twelfth of the main load
xgm11 t3 vdd vss balance_gateload np={fins(30*main/12)} nn={fins(22*main/12)} cw={cw} $ a twelfth of the main load
xgm12 t3 vdd vss balance_gateload np={fins(30*main/12)} nn={fins(22*main/12)} cw={cw} $ a twelfth of the main load

* emphasis segments, switched by the code bits
xsr0 t2 rise0 sr0 vdd vss balance_nand2f na={fins(10)} nb={fins(10)} pa={fins(13)} pb={fins(13)} cw={cw} $ one code unit
xsr1 t2 rise1 sr1 vdd vss balance_nand2f na={fins(20)} nb={fins(20)} pa={fins(26)} pb={fins(26)} cw={cw} $ two code units
xsr2 t2 rise2 sr2 vdd vss balance_nand2f na={fins(40)} nb={fins(40)} pa={fins(52)} pb={fins(52)} cw={cw} $ four code units
xsr3 t2 rise3 sr3 vdd vss balance_nand2f na={fins(80)} nb={fins(80)} pa={fins(104)} pb={fins(104)} cw={cw} $ eight code units
xsf0 t2 fall0 sf0 vdd vss balance_nand2f na={fins(10)} nb={fins(10)} pa={fins(13)} pb={fins(13)} cw={cw} $ one code unit
xsf1 t2 fall1 sf1 vdd vss balance_nand2f na={fins(20)} nb={fins(20)} pa={fins(26)} pb={fins(26)} cw={cw} $ two code units
xsf2 t2 fall2 sf2 vdd vss balance_nand2f na={fins(40)} nb={fins(40)} pa={fins(52)} pb={fins(52)} cw={cw} $ four code units
xsf3 t2 fall3 sf3 vdd vss balance_nand2f na={fins(80)} nb={fins(80)} pa={fins(104)} pb={fins(104)} cw={cw} $ eight code units
xgr0 sr0 vdd vss balance_gateload np={fins(30*seg)} nn={fins(22*seg)} cw={cw} $ one code unit of load
xgr1 sr1 vdd vss balance_gateload np={fins(60*seg)} nn={fins(44*seg)} cw={cw} $ two code units of load
xgr2 sr2 vdd vss balance_gateload np={fins(120*seg)} nn={fins(88*seg)} cw={cw} $ four code units of load
xgr3 sr3 vdd vss balance_gateload np={fins(240*seg)} nn={fins(176*seg)} cw={cw} $ eight code units of load
xgf0 sf0 vdd vss balance_gateload np={fins(30*seg)} nn={fins(22*seg)} cw={cw} $ one code unit of load
xgf1 sf1 vdd vss balance_gateload np={fins(60*seg)} nn={fins(44*seg)} cw={cw} $ two code units of load
xgf2 sf2 vdd vss balance_gateload np={fins(120*seg)} nn={fins(88*seg)} cw={cw} $ four code units of load
xgf3 sf3 vdd vss balance_gateload np={fins(240*seg)} nn={fins(176*seg)} cw={cw} $ eight code units of load
.ends balance_copy

* fast inverter
.subckt balance_invf in out vdd vss n=1 p=1 cw=0.15f
Nup out in vdd vdd pmos_lvt l=20n nfin={p} $ set per instance
Ndn out in vss vss nmos_lvt l=20n nfin={n} $ set per instance
Cw_out out vss {cw*cscale} $ wire estimate
.ends balance_invf

* nand, input a nearest the output
.subckt balance_nand2f a b out vdd vss na=1 nb=1 pa=1 pb=1 cw=0.15f
Nupa out a vdd vdd pmos_lvt l=20n nfin={pa} $ set per instance
Nupb out b vdd vdd pmos_lvt l=20n nfin={pb} $ set per instance
Ndna out a stack vss nmos_lvt l=20n nfin={na} $ set per instance
Ndnb stack b vss vss nmos_lvt l=20n nfin={nb} $ set per instance
Cw_stack stack vss {cw*cscale} $ wire estimate
Cw_out out vss {cw*cscale} $ wire estimate
.ends balance_nand2f

* inverter
.subckt balance_inv in out vdd vss n=1 p=1 cw=0.15f
Nup out in vdd vdd pmos_rvt l=20n nfin={p} $ set per instance
Ndn out in vss vss nmos_rvt l=20n nfin={n} $ set per instance
Cw_out out vss {cw*cscale} $ wire estimate
.ends balance_inv

* unit data gates
.subckt balance_gateload in vdd vss np=1 nn=1 cw=0.15f
Nup drain in vdd vdd pmos_rvt l=20n nfin={np} $ set per instance
Ndn drain in vss vss nmos_rvt l=20n nfin={nn} $ set per instance
Cw_drain drain vss {cw*cscale} $ wire estimate
.ends balance_gateload
