* Behavioural stand-ins of the lane's leaf blocks, same names and ports, for closing the lane before transistors
* Logic levels are voltages between vss and vdd, sliced by a smooth step, and every output goes through a
* 1 kohm / 3 fF pole so that edges are about 7 ps (10-90 %). These blocks are bench scaffolding only.

.func hi(x, s) {0.5*(1+tanh(30*(x/s-0.5)))}
.func open(x, s) {0.5*(1+tanh(40*(x/s-0.8)))}

* slicer with a 3 ps pole
.subckt behav_buf in out vdd vss
bdrive drive vss v = {(v(vdd)-v(vss))*hi(v(in)-v(vss), v(vdd)-v(vss))}
rpole drive out 1k
cpole out vss 3f
.ends behav_buf

* latch, transparent while clk is above 80 % of the supply, so that a flop's two latches never overlap
.subckt behav_latch d clk q vdd vss
btrack vss store i = {2m*(v(d)-v(store))*open(v(clk)-v(vss), v(vdd)-v(vss))}
cstore store vss 2f
rhold store vss 1g
xout store q vdd vss behav_buf
.ends behav_latch

* flop on the rising edge of clk
.subckt behav_flop d clk clkb q vdd vss
xmaster d clkb master vdd vss behav_latch
xslave master clk q vdd vss behav_latch
.ends behav_flop

.subckt ckbuf ck0 ck90 ck180 ck270 k0 k90 k180 k270 vdd vss cw=0.15f
x0 ck0 k0 vdd vss behav_buf
x90 ck90 k90 vdd vss behav_buf
x180 ck180 k180 vdd vss behav_buf
x270 ck270 k270 vdd vss behav_buf
.ends ckbuf

* reset synchronised by two flops on k0, then a toggle flop
.subckt div2 k0 k180 por ck2 ck2b ckw vdd vss cw=0.15f
xsync1 por k0 k180 sync1 vdd vss behav_flop
xsync2 sync1 k0 k180 reset vdd vss behav_flop
bnext next vss v = {(v(vdd)-v(vss))*(1-hi(v(ck2)-v(vss), v(vdd)-v(vss)))*(1-hi(v(reset)-v(vss), v(vdd)-v(vss)))}
xtoggle next k0 k180 ck2 vdd vss behav_flop
binv ck2bd vss v = {v(vdd)-v(ck2)}
xinv ck2bd ck2b vdd vss behav_buf
xckw ck2 ckw vdd vss behav_buf
.ends div2

.subckt lm21 d0 d1 ck2 ck2b en q vdd vss cw=0.15f
xlow0 d0 ck2b first vdd vss behav_latch
xlow1 d1 ck2b second0 vdd vss behav_latch
xhigh1 second0 ck2 second vdd vss behav_latch
bmux sel vss v = {v(first)*hi(v(ck2)-v(vss), v(vdd)-v(vss)) + v(second)*(1-hi(v(ck2)-v(vss), v(vdd)-v(vss)))}
xout sel q vdd vss behav_buf
.ends lm21

* retimers on k270 (and k90 for q2 q3), then the quarter-rate 4:1 and its dummy
.subckt mux41 q0 q1 q2 q3 k0 k90 k180 k270 en ser serb tog vdd vss cw=0.15f
xr0 q0 k270 k90 a0 vdd vss behav_flop
xr1 q1 k270 k90 a1 vdd vss behav_flop
xr2 q2 k270 k90 b2 vdd vss behav_flop
xr3 q3 k270 k90 b3 vdd vss behav_flop
xs2 b2 k90 k270 a2 vdd vss behav_flop
xs3 b3 k90 k270 a3 vdd vss behav_flop
bsum sum vss v = {v(a0)*hi(v(k0),v(vdd))*hi(v(k270),v(vdd)) + v(a1)*hi(v(k90),v(vdd))*hi(v(k0),v(vdd))
+ + v(a2)*hi(v(k180),v(vdd))*hi(v(k90),v(vdd)) + v(a3)*hi(v(k270),v(vdd))*hi(v(k180),v(vdd))}
bdum dummy vss v = {v(a0)*hi(v(k0),v(vdd))*hi(v(k270),v(vdd)) + (v(vdd)-v(a1))*hi(v(k90),v(vdd))*hi(v(k0),v(vdd))
+ + v(a2)*hi(v(k180),v(vdd))*hi(v(k90),v(vdd)) + (v(vdd)-v(a3))*hi(v(k270),v(vdd))*hi(v(k180),v(vdd))}
bsumb sumb vss v = {v(vdd)-v(sum)}
xser sum ser vdd vss behav_buf
xserb sumb serb vdd vss behav_buf
xtog dummy tog vdd vss behav_buf
.ends mux41

* RC delay whose conductance follows the code, so t_d is about 12 ps + 1.4 ps a code
.subckt dline ser serb td0 td1 td2 td3 td4 serd serdb vdd vss cw=0.15f
bcode code vss v = {hi(v(td0),v(vdd)) + 2*hi(v(td1),v(vdd)) + 4*hi(v(td2),v(vdd)) + 8*hi(v(td3),v(vdd)) + 16*hi(v(td4),v(vdd))}
btrack vss slow i = {2f*(v(ser)-v(slow))/((8p+1.4p*v(code))/0.693)}
cslow slow vss 2f
rslow slow vss 1g
btrackb vss slowb i = {2f*(v(serb)-v(slowb))/((8p+1.4p*v(code))/0.693)}
cslowb slowb vss 2f
rslowb slowb vss 1g
xd slow serd vdd vss behav_buf
xdb slowb serdb vdd vss behav_buf
.ends dline

.subckt edge ser serb serd serdb m mb md mdb vdd vss cw=0.15f
bm mi vss v = {v(ser)}
bmb mbi vss v = {v(serb)}
bmd mdi vss v = {v(serd)}
bmdb mdbi vss v = {v(serdb)}
xm mi m vdd vss behav_buf
xmb mbi mb vdd vss behav_buf
xmd mdi md vdd vss behav_buf
xmdb mdbi mdb vdd vss behav_buf
.ends edge

* pulse gates: rise is m high and md low, fall is m low and md high, each with its code bit
.subckt predrv m mb md mdb rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3
+ on_main on_rise on_fall
+ pcal0 pcal1 pcal2 pcal3 pcal4 pcal5 ncal0 ncal1 ncal2 ncal3 ncal4 ncal5
+ gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3 gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep vdd vss cw=0.15f
xpm mb gpm vdd vss behav_buf
xnm m gnm vdd vss behav_buf
brise rp vss v = {hi(v(m),v(vdd))*(1-hi(v(md),v(vdd)))}
bfall fp vss v = {(1-hi(v(m),v(vdd)))*hi(v(md),v(vdd))}
bpr0 pr0 vss v = {(v(vdd)-v(vss))*(1-v(rp)*hi(v(rise0),v(vdd)))}
bnr0 nr0 vss v = {(v(vdd)-v(vss))*v(rp)*hi(v(rise0),v(vdd))}
bpf0 pf0 vss v = {(v(vdd)-v(vss))*v(fp)*hi(v(fall0),v(vdd))}
bnf0 nf0 vss v = {(v(vdd)-v(vss))*(1-v(fp)*hi(v(fall0),v(vdd)))}
bpr1 pr1 vss v = {(v(vdd)-v(vss))*(1-v(rp)*hi(v(rise1),v(vdd)))}
bnr1 nr1 vss v = {(v(vdd)-v(vss))*v(rp)*hi(v(rise1),v(vdd))}
bpf1 pf1 vss v = {(v(vdd)-v(vss))*v(fp)*hi(v(fall1),v(vdd))}
bnf1 nf1 vss v = {(v(vdd)-v(vss))*(1-v(fp)*hi(v(fall1),v(vdd)))}
bpr2 pr2 vss v = {(v(vdd)-v(vss))*(1-v(rp)*hi(v(rise2),v(vdd)))}
bnr2 nr2 vss v = {(v(vdd)-v(vss))*v(rp)*hi(v(rise2),v(vdd))}
bpf2 pf2 vss v = {(v(vdd)-v(vss))*v(fp)*hi(v(fall2),v(vdd))}
bnf2 nf2 vss v = {(v(vdd)-v(vss))*(1-v(fp)*hi(v(fall2),v(vdd)))}
bpr3 pr3 vss v = {(v(vdd)-v(vss))*(1-v(rp)*hi(v(rise3),v(vdd)))}
bnr3 nr3 vss v = {(v(vdd)-v(vss))*v(rp)*hi(v(rise3),v(vdd))}
bpf3 pf3 vss v = {(v(vdd)-v(vss))*v(fp)*hi(v(fall3),v(vdd))}
bnf3 nf3 vss v = {(v(vdd)-v(vss))*(1-v(fp)*hi(v(fall3),v(vdd)))}
xpr0 pr0 gpr0 vdd vss behav_buf
xnr0 nr0 gnr0 vdd vss behav_buf
xpf0 pf0 gpf0 vdd vss behav_buf
xnf0 nf0 gnf0 vdd vss behav_buf
xpr1 pr1 gpr1 vdd vss behav_buf
xnr1 nr1 gnr1 vdd vss behav_buf
xpf1 pf1 gpf1 vdd vss behav_buf
xnf1 nf1 gnf1 vdd vss behav_buf
xpr2 pr2 gpr2 vdd vss behav_buf
xnr2 nr2 gnr2 vdd vss behav_buf
xpf2 pf2 gpf2 vdd vss behav_buf
xnf2 nf2 gnf2 vdd vss behav_buf
xpr3 pr3 gpr3 vdd vss behav_buf
xnr3 nr3 gnr3 vdd vss behav_buf
xpf3 pf3 gpf3 vdd vss behav_buf
xnf3 nf3 gnf3 vdd vss behav_buf
bpum0 pum0 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal0),v(vdd))*hi(v(on_main),v(vdd)))}
bpum1 pum1 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal1),v(vdd))*hi(v(on_main),v(vdd)))}
bpum2 pum2 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal2),v(vdd))*hi(v(on_main),v(vdd)))}
bpum3 pum3 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal3),v(vdd))*hi(v(on_main),v(vdd)))}
bpum4 pum4 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal4),v(vdd))*hi(v(on_main),v(vdd)))}
bpum5 pum5 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal5),v(vdd))*hi(v(on_main),v(vdd)))}
bpum6 pum6 vss v = {(v(vdd)-v(vss))*(1-hi(v(on_main),v(vdd)))}
bpdm0 pdm0 vss v = {(v(vdd)-v(vss))*hi(v(ncal0),v(vdd))*hi(v(on_main),v(vdd))}
bpdm1 pdm1 vss v = {(v(vdd)-v(vss))*hi(v(ncal1),v(vdd))*hi(v(on_main),v(vdd))}
bpdm2 pdm2 vss v = {(v(vdd)-v(vss))*hi(v(ncal2),v(vdd))*hi(v(on_main),v(vdd))}
bpdm3 pdm3 vss v = {(v(vdd)-v(vss))*hi(v(ncal3),v(vdd))*hi(v(on_main),v(vdd))}
bpdm4 pdm4 vss v = {(v(vdd)-v(vss))*hi(v(ncal4),v(vdd))*hi(v(on_main),v(vdd))}
bpdm5 pdm5 vss v = {(v(vdd)-v(vss))*hi(v(ncal5),v(vdd))*hi(v(on_main),v(vdd))}
bpdm6 pdm6 vss v = {(v(vdd)-v(vss))*hi(v(on_main),v(vdd))}
bpur0 pur0 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal0),v(vdd))*hi(v(on_rise),v(vdd)))}
bpur1 pur1 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal1),v(vdd))*hi(v(on_rise),v(vdd)))}
bpur2 pur2 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal2),v(vdd))*hi(v(on_rise),v(vdd)))}
bpur3 pur3 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal3),v(vdd))*hi(v(on_rise),v(vdd)))}
bpur4 pur4 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal4),v(vdd))*hi(v(on_rise),v(vdd)))}
bpur5 pur5 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal5),v(vdd))*hi(v(on_rise),v(vdd)))}
bpur6 pur6 vss v = {(v(vdd)-v(vss))*(1-hi(v(on_rise),v(vdd)))}
bpdr0 pdr0 vss v = {(v(vdd)-v(vss))*hi(v(ncal0),v(vdd))*hi(v(on_rise),v(vdd))}
bpdr1 pdr1 vss v = {(v(vdd)-v(vss))*hi(v(ncal1),v(vdd))*hi(v(on_rise),v(vdd))}
bpdr2 pdr2 vss v = {(v(vdd)-v(vss))*hi(v(ncal2),v(vdd))*hi(v(on_rise),v(vdd))}
bpdr3 pdr3 vss v = {(v(vdd)-v(vss))*hi(v(ncal3),v(vdd))*hi(v(on_rise),v(vdd))}
bpdr4 pdr4 vss v = {(v(vdd)-v(vss))*hi(v(ncal4),v(vdd))*hi(v(on_rise),v(vdd))}
bpdr5 pdr5 vss v = {(v(vdd)-v(vss))*hi(v(ncal5),v(vdd))*hi(v(on_rise),v(vdd))}
bpdr6 pdr6 vss v = {(v(vdd)-v(vss))*hi(v(on_rise),v(vdd))}
bpuf0 puf0 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal0),v(vdd))*hi(v(on_fall),v(vdd)))}
bpuf1 puf1 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal1),v(vdd))*hi(v(on_fall),v(vdd)))}
bpuf2 puf2 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal2),v(vdd))*hi(v(on_fall),v(vdd)))}
bpuf3 puf3 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal3),v(vdd))*hi(v(on_fall),v(vdd)))}
bpuf4 puf4 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal4),v(vdd))*hi(v(on_fall),v(vdd)))}
bpuf5 puf5 vss v = {(v(vdd)-v(vss))*(1-hi(v(pcal5),v(vdd))*hi(v(on_fall),v(vdd)))}
bpuf6 puf6 vss v = {(v(vdd)-v(vss))*(1-hi(v(on_fall),v(vdd)))}
bpdf0 pdf0 vss v = {(v(vdd)-v(vss))*hi(v(ncal0),v(vdd))*hi(v(on_fall),v(vdd))}
bpdf1 pdf1 vss v = {(v(vdd)-v(vss))*hi(v(ncal1),v(vdd))*hi(v(on_fall),v(vdd))}
bpdf2 pdf2 vss v = {(v(vdd)-v(vss))*hi(v(ncal2),v(vdd))*hi(v(on_fall),v(vdd))}
bpdf3 pdf3 vss v = {(v(vdd)-v(vss))*hi(v(ncal3),v(vdd))*hi(v(on_fall),v(vdd))}
bpdf4 pdf4 vss v = {(v(vdd)-v(vss))*hi(v(ncal4),v(vdd))*hi(v(on_fall),v(vdd))}
bpdf5 pdf5 vss v = {(v(vdd)-v(vss))*hi(v(ncal5),v(vdd))*hi(v(on_fall),v(vdd))}
bpdf6 pdf6 vss v = {(v(vdd)-v(vss))*hi(v(on_fall),v(vdd))}
bkeep keep vss v = {(v(vdd)-v(vss))*(1-hi(v(on_main),v(vdd)))}
.ends predrv

* balancing dummy, no charge in the behavioural lane
.subckt balance tog rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 on_dummy vdd vss cw=0.15f size=1
Rtog tog vss 1g
.ends balance

* 6 kohm to mid-supply while keep is high
.subckt keeper keep pad vdd vss cw=0.15f
bpark pad vss i = {(v(pad)-0.5*(v(vdd)+v(vss)))/6k*hi(v(keep)-v(vss),v(vdd)-v(vss))}
.ends keeper

* conductance slice: 3100 ohm / k at code 25, spanning 0.5 to 1.75 times that over the 63 codes
.subckt unit in out pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss k=1 cw=0.15f
bpcode pcode vss v = {(1-hi(v(pu0),v(vdd))) + 2*(1-hi(v(pu1),v(vdd))) + 4*(1-hi(v(pu2),v(vdd)))
+ + 8*(1-hi(v(pu3),v(vdd))) + 16*(1-hi(v(pu4),v(vdd))) + 32*(1-hi(v(pu5),v(vdd)))}
bncode ncode vss v = {hi(v(pd0),v(vdd)) + 2*hi(v(pd1),v(vdd)) + 4*hi(v(pd2),v(vdd))
+ + 8*hi(v(pd3),v(vdd)) + 16*hi(v(pd4),v(vdd)) + 32*hi(v(pd5),v(vdd))}
bup vdd out i = {k/(3100*rscale)*(0.5+1.25*v(pcode)/63)/(0.5+1.25*25/63)*(1-hi(v(pu6),v(vdd)))
+ *(v(vdd)-v(out))*(1-hi(v(in)-v(vss),v(vdd)-v(vss)))}
bdown out vss i = {k/(3100*rscale)*(0.5+1.25*v(ncode)/63)/(0.5+1.25*25/63)*hi(v(pd6),v(vdd))
+ *(v(out)-v(vss))*hi(v(in)-v(vss),v(vdd)-v(vss))}
cout out vss {k*1f}
.ends unit
