* predrv: level tapers, emphasis pulses formed at the last stage, leg enables, and the balancing dummy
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

* balancing dummy
* A subcircuit of its own beside the predriver, so that the static fits and the block benches,
* which hold tog still, solve the predriver without it.
.subckt predrv_dummy tog rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 on_dummy vdd vss cw=0.15f dummy=1

* tog moves in every UI where the data does not. Each of its edges switches one of two copies of a
* side's path from the taper to the unit gates, so a quiet UI draws a data edge's charge with the same
* devices at every corner. A copy's delayed taper starts from the other copy's first stage, so it
* arrives inverted and the last stages switch as levels where the data forms pulses, and the code
* bits gate the emphasis stages as they do in the data path.
* The emphasis path is built at half size. At full size it drew 270 fC a toggle at tt with rise 15
* and fall 15, where the data's pulses draw 129 fC: while a pulse lasts its units stop fighting the
* main group, and the static current saved takes back about half of its charge. The main gates are
* 53 units rather than 32 to carry the taper load that the halved last stages leave off.
* dummy scales every part in whole fins. At 0 every device keeps one fin, because the models refuse
* nfin=0 and a device with m=0 leaves the matrix singular, so hold on_dummy low for no dummy at all.
.func dummyfins(count) {max(1,floor(count*dummy+0.5))}
xtogb tog togb vdd vss predrv_inv n={dummyfins(3)} p={dummyfins(4)} cw={cw*dummy} $ about the edge cell's output stage
xdp0 tog on_dummy dp0 vdd vss predrv_nand2f na={dummyfins(40)} nb={dummyfins(40)} pa={dummyfins(28)} pb={dummyfins(28)}
+ cw={cw*dummy} $ gated first stage, tog's load as before
xdn0 togb on_dummy dn0 vdd vss predrv_nand2f na={dummyfins(40)} nb={dummyfins(40)} pa={dummyfins(28)} pb={dummyfins(28)}
+ cw={cw*dummy} $ same as the first copy
xdp dp0 dn0 rise0 rise1 rise2 rise3 riseb0 riseb1 riseb2 riseb3 fall0 fall1 fall2 fall3
+ vdd vss predrv_dummyp s={dummy} cw={cw}
xdn dn0 dp0 rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 fallb0 fallb1 fallb2 fallb3
+ vdd vss predrv_dummyn s={dummy} cw={cw}

* code complements
xriseb0 rise0 riseb0 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xriseb1 rise1 riseb1 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xriseb2 rise2 riseb2 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xriseb3 rise3 riseb3 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xfallb0 fall0 fallb0 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xfallb1 fall1 fallb1 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xfallb2 fall2 fallb2 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
xfallb3 fall3 fallb3 vdd vss predrv_inv n=1 p=1 cw={cw} $ static
.ends predrv_dummy

* dummy copy of side P
.subckt predrv_dummyp a1 b0 rise0 rise1 rise2 rise3 riseb0 riseb1 riseb2 riseb3 fall0 fall1 fall2 fall3
+ vdd vss s=1 cw=0.15f
.func fins(count) {max(1,floor(count*s+0.5))}
.param cwd={cw*s}

* level tapers
xa2 a1 a2 vdd vss predrv_invf n={fins(80)} p={fins(160)} cw={cwd} $ as xap2
xa3 a2 a vdd vss predrv_invf n={fins(320)} p={fins(640)} cw={cwd} $ as xap3
xb1 b0 b1 vdd vss predrv_invf n={fins(15)} p={fins(21)} cw={cwd} $ half of xbp1
xb2 b1 b vdd vss predrv_invf n={fins(60)} p={fins(84)} cw={cwd} $ half of xbp2

* enable stages
xer0 b riseb0 er0 vdd vss predrv_nor2f na={fins(12)} nb={fins(12)} pa={fins(24)} pb={fins(36)} cw={cwd} $ half of xbpr0
xer1 b riseb1 er1 vdd vss predrv_nor2f na={fins(12)} nb={fins(12)} pa={fins(24)} pb={fins(36)} cw={cwd} $ half of xbpr1
xer2 b riseb2 er2 vdd vss predrv_nor2f na={fins(24)} nb={fins(24)} pa={fins(48)} pb={fins(72)} cw={cwd} $ half of xbpr2
xer3 b riseb3 er3 vdd vss predrv_nor2f na={fins(48)} nb={fins(48)} pa={fins(96)} pb={fins(144)} cw={cwd} $ half of xbpr3
xef0 b fall0 ef0 vdd vss predrv_nand2f na={fins(18)} nb={fins(27)} pa={fins(15)} pb={fins(15)} cw={cwd} $ half of xbpf0
xef1 b fall1 ef1 vdd vss predrv_nand2f na={fins(18)} nb={fins(27)} pa={fins(15)} pb={fins(15)} cw={cwd} $ half of xbpf1
xef2 b fall2 ef2 vdd vss predrv_nand2f na={fins(36)} nb={fins(54)} pa={fins(30)} pb={fins(30)} cw={cwd} $ half of xbpf2
xef3 b fall3 ef3 vdd vss predrv_nand2f na={fins(72)} nb={fins(108)} pa={fins(60)} pb={fins(60)} cw={cwd} $ half of xbpf3

* last stages
xm a gm vdd vss predrv_stack na={fins(480)} nb={fins(720)} pa={fins(624)} pb={fins(960)} cw={cwd} $ as xpm
xr0 a er0 gr0 vdd vss predrv_nand2f na={fins(20)} nb={fins(30)} pa={fins(26)} pb={fins(18)} cw={cwd} $ half of xpr0
xr1 a er1 gr1 vdd vss predrv_nand2f na={fins(20)} nb={fins(30)} pa={fins(26)} pb={fins(18)} cw={cwd} $ half of xpr1
xr2 a er2 gr2 vdd vss predrv_nand2f na={fins(40)} nb={fins(60)} pa={fins(52)} pb={fins(36)} cw={cwd} $ half of xpr2
xr3 a er3 gr3 vdd vss predrv_nand2f na={fins(80)} nb={fins(120)} pa={fins(104)} pb={fins(72)} cw={cwd} $ half of xpr3
xf0 a ef0 gf0 vdd vss predrv_nor2f na={fins(20)} nb={fins(14)} pa={fins(26)} pb={fins(40)} cw={cwd} $ half of xpf0
xf1 a ef1 gf1 vdd vss predrv_nor2f na={fins(20)} nb={fins(14)} pa={fins(26)} pb={fins(40)} cw={cwd} $ half of xpf1
xf2 a ef2 gf2 vdd vss predrv_nor2f na={fins(40)} nb={fins(28)} pa={fins(52)} pb={fins(80)} cw={cwd} $ half of xpf2
xf3 a ef3 gf3 vdd vss predrv_nor2f na={fins(80)} nb={fins(56)} pa={fins(104)} pb={fins(160)} cw={cwd} $ half of xpf3

* unit gates
* The main gates are 32 units' data gates and 21 units for the halved last stages, in loads of at
* most eight units. As one load of 53 units they stopped a bare predriver run on a time step too small.
xgm1 gm vdd vss predrv_gateload np={fins(240)} nn={fins(176)} cw={cwd} $ eight units
xgm2 gm vdd vss predrv_gateload np={fins(240)} nn={fins(176)} cw={cwd} $ eight units
xgm3 gm vdd vss predrv_gateload np={fins(240)} nn={fins(176)} cw={cwd} $ eight units
xgm4 gm vdd vss predrv_gateload np={fins(240)} nn={fins(176)} cw={cwd} $ eight units
xgm5 gm vdd vss predrv_gateload np={fins(240)} nn={fins(176)} cw={cwd} $ eight units
xgm6 gm vdd vss predrv_gateload np={fins(240)} nn={fins(176)} cw={cwd} $ eight units
xgm7 gm vdd vss predrv_gateload np={fins(150)} nn={fins(110)} cw={cwd} $ five units
xgr0 gr0 vdd vss predrv_gateload np={fins(30)} nn={fins(22)} cw={cwd} $ one unit and its padding, at half
xgr1 gr1 vdd vss predrv_gateload np={fins(30)} nn={fins(22)} cw={cwd} $ two units, at half
xgr2 gr2 vdd vss predrv_gateload np={fins(60)} nn={fins(44)} cw={cwd} $ four units, at half
xgr3 gr3 vdd vss predrv_gateload np={fins(120)} nn={fins(88)} cw={cwd} $ eight units, at half
xgf0 gf0 vdd vss predrv_gateload np={fins(30)} nn={fins(22)} cw={cwd} $ one unit and its padding, at half
xgf1 gf1 vdd vss predrv_gateload np={fins(30)} nn={fins(22)} cw={cwd} $ two units, at half
xgf2 gf2 vdd vss predrv_gateload np={fins(60)} nn={fins(44)} cw={cwd} $ four units, at half
xgf3 gf3 vdd vss predrv_gateload np={fins(120)} nn={fins(88)} cw={cwd} $ eight units, at half
.ends predrv_dummyp

* dummy copy of side N
.subckt predrv_dummyn a1 b0 rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 fallb0 fallb1 fallb2 fallb3
+ vdd vss s=1 cw=0.15f
.func fins(count) {max(1,floor(count*s+0.5))}
.param cwd={cw*s}

* level tapers
xa2 a1 a2 vdd vss predrv_invf n={fins(80)} p={fins(160)} cw={cwd} $ as xan2
xa3 a2 a vdd vss predrv_invf n={fins(320)} p={fins(640)} cw={cwd} $ as xan3
xb1 b0 b1 vdd vss predrv_invf n={fins(15)} p={fins(21)} cw={cwd} $ half of xbn1
xb2 b1 b vdd vss predrv_invf n={fins(75)} p={fins(105)} cw={cwd} $ half of xbn2

* enable stages
xer0 b rise0 er0 vdd vss predrv_nand2f na={fins(18)} nb={fins(27)} pa={fins(15)} pb={fins(15)} cw={cwd} $ half of xbnr0
xer1 b rise1 er1 vdd vss predrv_nand2f na={fins(18)} nb={fins(27)} pa={fins(15)} pb={fins(15)} cw={cwd} $ half of xbnr1
xer2 b rise2 er2 vdd vss predrv_nand2f na={fins(36)} nb={fins(54)} pa={fins(30)} pb={fins(30)} cw={cwd} $ half of xbnr2
xer3 b rise3 er3 vdd vss predrv_nand2f na={fins(72)} nb={fins(108)} pa={fins(60)} pb={fins(60)} cw={cwd} $ half of xbnr3
xef0 b fallb0 ef0 vdd vss predrv_nor2f na={fins(16)} nb={fins(12)} pa={fins(24)} pb={fins(36)} cw={cwd} $ half of xbnf0
xef1 b fallb1 ef1 vdd vss predrv_nor2f na={fins(16)} nb={fins(12)} pa={fins(24)} pb={fins(36)} cw={cwd} $ half of xbnf1
xef2 b fallb2 ef2 vdd vss predrv_nor2f na={fins(32)} nb={fins(24)} pa={fins(48)} pb={fins(72)} cw={cwd} $ half of xbnf2
xef3 b fallb3 ef3 vdd vss predrv_nor2f na={fins(64)} nb={fins(48)} pa={fins(96)} pb={fins(144)} cw={cwd} $ half of xbnf3

* last stages
xm a gm vdd vss predrv_stack na={fins(480)} nb={fins(720)} pa={fins(624)} pb={fins(960)} cw={cwd} $ as xnm
xr0 a er0 gr0 vdd vss predrv_nor2f na={fins(20)} nb={fins(21)} pa={fins(26)} pb={fins(40)} cw={cwd} $ half of xnr0
xr1 a er1 gr1 vdd vss predrv_nor2f na={fins(20)} nb={fins(21)} pa={fins(26)} pb={fins(40)} cw={cwd} $ half of xnr1
xr2 a er2 gr2 vdd vss predrv_nor2f na={fins(40)} nb={fins(42)} pa={fins(52)} pb={fins(80)} cw={cwd} $ half of xnr2
xr3 a er3 gr3 vdd vss predrv_nor2f na={fins(80)} nb={fins(84)} pa={fins(104)} pb={fins(160)} cw={cwd} $ half of xnr3
xf0 a ef0 gf0 vdd vss predrv_nand2f na={fins(20)} nb={fins(30)} pa={fins(26)} pb={fins(36)} cw={cwd} $ half of xnf0
xf1 a ef1 gf1 vdd vss predrv_nand2f na={fins(20)} nb={fins(30)} pa={fins(26)} pb={fins(36)} cw={cwd} $ half of xnf1
xf2 a ef2 gf2 vdd vss predrv_nand2f na={fins(40)} nb={fins(60)} pa={fins(52)} pb={fins(72)} cw={cwd} $ half of xnf2
xf3 a ef3 gf3 vdd vss predrv_nand2f na={fins(80)} nb={fins(120)} pa={fins(104)} pb={fins(144)} cw={cwd} $ half of xnf3

* unit gates
* The main gates are 32 units' data gates and 21 units for the halved last stages, in loads of at
* most eight units. As one load of 53 units they stopped a bare predriver run on a time step too small.
xgm1 gm vdd vss predrv_gateload np={fins(240)} nn={fins(176)} cw={cwd} $ eight units
xgm2 gm vdd vss predrv_gateload np={fins(240)} nn={fins(176)} cw={cwd} $ eight units
xgm3 gm vdd vss predrv_gateload np={fins(240)} nn={fins(176)} cw={cwd} $ eight units
xgm4 gm vdd vss predrv_gateload np={fins(240)} nn={fins(176)} cw={cwd} $ eight units
xgm5 gm vdd vss predrv_gateload np={fins(240)} nn={fins(176)} cw={cwd} $ eight units
xgm6 gm vdd vss predrv_gateload np={fins(240)} nn={fins(176)} cw={cwd} $ eight units
xgm7 gm vdd vss predrv_gateload np={fins(150)} nn={fins(110)} cw={cwd} $ five units
xgr0 gr0 vdd vss predrv_gateload np={fins(30)} nn={fins(22)} cw={cwd} $ one unit and its padding, at half
xgr1 gr1 vdd vss predrv_gateload np={fins(30)} nn={fins(22)} cw={cwd} $ two units, at half
xgr2 gr2 vdd vss predrv_gateload np={fins(60)} nn={fins(44)} cw={cwd} $ four units, at half
xgr3 gr3 vdd vss predrv_gateload np={fins(120)} nn={fins(88)} cw={cwd} $ eight units, at half
xgf0 gf0 vdd vss predrv_gateload np={fins(30)} nn={fins(22)} cw={cwd} $ one unit and its padding, at half
xgf1 gf1 vdd vss predrv_gateload np={fins(30)} nn={fins(22)} cw={cwd} $ two units, at half
xgf2 gf2 vdd vss predrv_gateload np={fins(60)} nn={fins(44)} cw={cwd} $ four units, at half
xgf3 gf3 vdd vss predrv_gateload np={fins(120)} nn={fins(88)} cw={cwd} $ eight units, at half
.ends predrv_dummyn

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
