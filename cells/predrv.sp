* predrv: level tapers, emphasis pulses formed at the last stage and leg enables
.subckt predrv m mb md mdb rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3
+ on_main on_rise on_fall
+ pcal0 pcal1 pcal2 pcal3 pcal4 pcal5 ncal0 ncal1 ncal2 ncal3 ncal4 ncal5
+ gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3 gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep vdd vss cw=0.15f

* Only full-width levels travel through the tapers: m and its delayed copy md each reach the last
* stage on their own taper, and the pulse is the overlap of the two there. A narrow pulse would
* shrink or vanish in a taper at ss, a level only moves in time.

* main level tapers, one a side
* The pmos is twice the nmos. At 1.25 to 1.4 the pmos-led edge crossed the taper up to 5 ps later
* than the nmos-led one at ss, and the rise and fall pulses of a side came apart by as much.
xap1 mb ap1 vdd vss predrv_invf n=20 p=40 cw={cw} $ about 3 fF on the edge cell
xap2 ap1 ap2 vdd vss predrv_invf n=80 p=160 cw={cw} $ fan-out 4
xap3 ap2 ap vdd vss predrv_invf n=320 p=640 cw={cw} $ fan-out 3.5 into every last stage of the side
xan1 m an1 vdd vss predrv_invf n=20 p=40 cw={cw} $ same as side P
xan2 an1 an2 vdd vss predrv_invf n=80 p=160 cw={cw} $ same as side P
xan3 an2 an vdd vss predrv_invf n=320 p=640 cw={cw} $ same as side P

* delayed level tapers, one a side
xbp1 md bp1 vdd vss predrv_invf n=30 p=42 cw={cw} $ about 3.6 fF on the edge cell
xbp2 bp1 bp vdd vss predrv_invf n=120 p=168 cw={cw} $ fan-out 4 into the eight enable gates
xbn1 mdb bn1 vdd vss predrv_invf n=30 p=42 cw={cw} $ same as side P
xbn2 bn1 bn vdd vss predrv_invf n=150 p=210 cw={cw} $ a quarter above side P, with the trims below

* emphasis code complements
xriseb0 rise0 riseb0 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xriseb1 rise1 riseb1 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xriseb2 rise2 riseb2 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xriseb3 rise3 riseb3 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xfallb0 fall0 fallb0 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xfallb1 fall1 fallb1 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xfallb2 fall2 fallb2 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xfallb3 fall3 fallb3 vdd vss predrv_inv n=1 p=1 cw={cw} $ static

* enable stages, side P: rise is md low, fall is md high
xbpr0 bp riseb0 bpr0 vdd vss predrv_nor2f na=24 nb=24 pa=48 pb=72 cw={cw} $ the two-unit size, padded below
xbpr1 bp riseb1 bpr1 vdd vss predrv_nor2f na=24 nb=24 pa=48 pb=72 cw={cw} $ two units
xbpr2 bp riseb2 bpr2 vdd vss predrv_nor2f na=48 nb=48 pa=96 pb=144 cw={cw} $ four units
xbpr3 bp riseb3 bpr3 vdd vss predrv_nor2f na=96 nb=96 pa=192 pb=288 cw={cw} $ eight units
xbpf0 bp fall0 bpf0 vdd vss predrv_nand2f na=36 nb=54 pa=30 pb=30 cw={cw} $ the two-unit size, padded below
xbpf1 bp fall1 bpf1 vdd vss predrv_nand2f na=36 nb=54 pa=30 pb=30 cw={cw} $ two units
xbpf2 bp fall2 bpf2 vdd vss predrv_nand2f na=72 nb=108 pa=60 pb=60 cw={cw} $ four units
xbpf3 bp fall3 bpf3 vdd vss predrv_nand2f na=144 nb=216 pa=120 pb=120 cw={cw} $ eight units

* enable stages, side N, fall data device a third above side P's for the reason given below
xbnr0 bn rise0 bnr0 vdd vss predrv_nand2f na=36 nb=54 pa=30 pb=30 cw={cw} $ the two-unit size, padded below
xbnr1 bn rise1 bnr1 vdd vss predrv_nand2f na=36 nb=54 pa=30 pb=30 cw={cw} $ two units
xbnr2 bn rise2 bnr2 vdd vss predrv_nand2f na=72 nb=108 pa=60 pb=60 cw={cw} $ four units
xbnr3 bn rise3 bnr3 vdd vss predrv_nand2f na=144 nb=216 pa=120 pb=120 cw={cw} $ eight units
xbnf0 bn fallb0 bnf0 vdd vss predrv_nor2f na=32 nb=24 pa=48 pb=72 cw={cw} $ the two-unit size, padded below
xbnf1 bn fallb1 bnf1 vdd vss predrv_nor2f na=32 nb=24 pa=48 pb=72 cw={cw} $ two units
xbnf2 bn fallb2 bnf2 vdd vss predrv_nor2f na=64 nb=48 pa=96 pb=144 cw={cw} $ four units
xbnf3 bn fallb3 bnf3 vdd vss predrv_nor2f na=128 nb=96 pa=192 pb=288 cw={cw} $ eight units

* last stages, side P
* Main is a stacked inverter, so its edges go through the same two-high stacks that start the
* rise pulse (nand) and the fall pulse (nor).
xpm ap gpm vdd vss predrv_stack na=480 nb=720 pa=624 pb=960 cw={cw} $ 32 units
xpr0 ap bpr0 gpr0 vdd vss predrv_nand2f na=40 nb=60 pa=52 pb=36 cw={cw} $ the two-unit size, padded below
xpr1 ap bpr1 gpr1 vdd vss predrv_nand2f na=40 nb=60 pa=52 pb=36 cw={cw} $ two units
xpr2 ap bpr2 gpr2 vdd vss predrv_nand2f na=80 nb=120 pa=104 pb=72 cw={cw} $ four units
xpr3 ap bpr3 gpr3 vdd vss predrv_nand2f na=160 nb=240 pa=208 pb=144 cw={cw} $ eight units
xpf0 ap bpf0 gpf0 vdd vss predrv_nor2f na=40 nb=28 pa=52 pb=80 cw={cw} $ the two-unit size, padded below
xpf1 ap bpf1 gpf1 vdd vss predrv_nor2f na=40 nb=28 pa=52 pb=80 cw={cw} $ two units
xpf2 ap bpf2 gpf2 vdd vss predrv_nor2f na=80 nb=56 pa=104 pb=160 cw={cw} $ four units
xpf3 ap bpf3 gpf3 vdd vss predrv_nor2f na=160 nb=112 pa=208 pb=320 cw={cw} $ eight units

* last stages, side N
* The pulse-ending devices (nor nb, nand pb) are half as large again as side P's. Side N's pulses
* ran 2 to 4 ps longer than side P's at ss, and this takes 0.5 to 1 ps of it.
xnm an gnm vdd vss predrv_stack na=480 nb=720 pa=624 pb=960 cw={cw} $ same as side P
xnr0 an bnr0 gnr0 vdd vss predrv_nor2f na=40 nb=42 pa=52 pb=80 cw={cw} $ the two-unit size, padded below
xnr1 an bnr1 gnr1 vdd vss predrv_nor2f na=40 nb=42 pa=52 pb=80 cw={cw} $ two units
xnr2 an bnr2 gnr2 vdd vss predrv_nor2f na=80 nb=84 pa=104 pb=160 cw={cw} $ four units
xnr3 an bnr3 gnr3 vdd vss predrv_nor2f na=160 nb=168 pa=208 pb=320 cw={cw} $ eight units
xnf0 an bnf0 gnf0 vdd vss predrv_nand2f na=40 nb=60 pa=52 pb=72 cw={cw} $ the two-unit size, padded below
xnf1 an bnf1 gnf1 vdd vss predrv_nand2f na=40 nb=60 pa=52 pb=72 cw={cw} $ two units
xnf2 an bnf2 gnf2 vdd vss predrv_nand2f na=80 nb=120 pa=104 pb=144 cw={cw} $ four units
xnf3 an bnf3 gnf3 vdd vss predrv_nand2f na=160 nb=240 pa=208 pb=288 cw={cw} $ eight units

* one-unit padding
* The one-unit groups use the two-unit stages and carry one unit of dummy data gates. Stages sized
* for one unit are mostly wire load and drift against the main path between ss and ff.
xgpr0pad gpr0 vdd vss predrv_gateload np=30 nn=22 cw={cw} $ data gates of one unit
xgnr0pad gnr0 vdd vss predrv_gateload np=30 nn=22 cw={cw} $ data gates of one unit
xgpf0pad gpf0 vdd vss predrv_gateload np=30 nn=22 cw={cw} $ data gates of one unit
xgnf0pad gnf0 vdd vss predrv_gateload np=30 nn=22 cw={cw} $ data gates of one unit

* leg enables and keeper
xoffm on_main keep vdd vss predrv_inv n=2 p=2 cw={cw} $ the keeper runs while the main group is off
xoffr on_rise offr vdd vss predrv_inv n=2 p=2 cw={cw} $ static, sized for settling, not speed
xofff on_fall offf vdd vss predrv_inv n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdm6 keep pdm6 vdd vss predrv_inv n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpum6 pdm6 pum6 vdd vss predrv_inv n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpum0 pcal0 pdm6 pum0 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpum1 pcal1 pdm6 pum1 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpum2 pcal2 pdm6 pum2 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpum3 pcal3 pdm6 pum3 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpum4 pcal4 pdm6 pum4 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpum5 pcal5 pdm6 pum5 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdm0 ncal0 pdm6 pdm0 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdm1 ncal1 pdm6 pdm1 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdm2 ncal2 pdm6 pdm2 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdm3 ncal3 pdm6 pdm3 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdm4 ncal4 pdm6 pdm4 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdm5 ncal5 pdm6 pdm5 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdr6 offr pdr6 vdd vss predrv_inv n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpur6 pdr6 pur6 vdd vss predrv_inv n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpur0 pcal0 pdr6 pur0 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpur1 pcal1 pdr6 pur1 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpur2 pcal2 pdr6 pur2 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpur3 pcal3 pdr6 pur3 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpur4 pcal4 pdr6 pur4 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpur5 pcal5 pdr6 pur5 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdr0 ncal0 pdr6 pdr0 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdr1 ncal1 pdr6 pdr1 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdr2 ncal2 pdr6 pdr2 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdr3 ncal3 pdr6 pdr3 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdr4 ncal4 pdr6 pdr4 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdr5 ncal5 pdr6 pdr5 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdf6 offf pdf6 vdd vss predrv_inv n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpuf6 pdf6 puf6 vdd vss predrv_inv n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpuf0 pcal0 pdf6 puf0 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpuf1 pcal1 pdf6 puf1 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpuf2 pcal2 pdf6 puf2 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpuf3 pcal3 pdf6 puf3 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpuf4 pcal4 pdf6 puf4 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpuf5 pcal5 pdf6 puf5 vdd vss predrv_nand n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdf0 ncal0 pdf6 pdf0 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdf1 ncal1 pdf6 pdf1 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdf2 ncal2 pdf6 pdf2 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdf3 ncal3 pdf6 pdf3 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdf4 ncal4 pdf6 pdf4 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
xpdf5 ncal5 pdf6 pdf5 vdd vss predrv_and n=2 p=2 cw={cw} $ static, sized for settling, not speed
.ends predrv

* fast inverter
* Low-threshold devices in every switching stage, because with regular ones the last stages
* were too slow for a 16 ps pulse at tt.
.subckt predrv_invf in out vdd vss n=1 p=1 cw=0.15f
Nup out in vdd vdd pmos_lvt l=20n nfin={p} $ set per instance
Ndn out in vss vss nmos_lvt l=20n nfin={n} $ set per instance
Cw_out out vss {cw*cscale} $ wire estimate
.ends predrv_invf

* nand, input a nearest the output
.subckt predrv_nand2f a b out vdd vss na=1 nb=1 pa=1 pb=1 cw=0.15f
Nupa out a vdd vdd pmos_lvt l=20n nfin={pa} $ set per instance
Nupb out b vdd vdd pmos_lvt l=20n nfin={pb} $ set per instance
Ndna out a stack vss nmos_lvt l=20n nfin={na} $ set per instance
Ndnb stack b vss vss nmos_lvt l=20n nfin={nb} $ set per instance
Cw_stack stack vss {cw*cscale} $ wire estimate
Cw_out out vss {cw*cscale} $ wire estimate
.ends predrv_nand2f

* nor, input a nearest the output
.subckt predrv_nor2f a b out vdd vss na=1 nb=1 pa=1 pb=1 cw=0.15f
Nupa out a stack vdd pmos_lvt l=20n nfin={pa} $ set per instance
Nupb stack b vdd vdd pmos_lvt l=20n nfin={pb} $ set per instance
Ndna out a vss vss nmos_lvt l=20n nfin={na} $ set per instance
Ndnb out b vss vss nmos_lvt l=20n nfin={nb} $ set per instance
Cw_stack stack vss {cw*cscale} $ wire estimate
Cw_out out vss {cw*cscale} $ wire estimate
.ends predrv_nor2f

* stacked inverter, the rail-side devices always on
.subckt predrv_stack in out vdd vss na=1 nb=1 pa=1 pb=1 cw=0.15f
Nupa out in upstack vdd pmos_lvt l=20n nfin={pa} $ set per instance
Nupb upstack vss vdd vdd pmos_lvt l=20n nfin={pb} $ set per instance
Ndna out in dnstack vss nmos_lvt l=20n nfin={na} $ set per instance
Ndnb dnstack vdd vss vss nmos_lvt l=20n nfin={nb} $ set per instance
Cw_upstack upstack vss {cw*cscale} $ wire estimate
Cw_dnstack dnstack vss {cw*cscale} $ wire estimate
Cw_out out vss {cw*cscale} $ wire estimate
.ends predrv_stack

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
