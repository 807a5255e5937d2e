* serializer: ckbuf, div2, lm84 and mux41 at 16 Gb/s on PRBS7, ser/serb edges and skew
* data sources are PRBS7 from meas/prbs.py, seed 0x7f, written out as PWL
.include ../../lane/lm84.sp
.param vdd=0.7 rscale=1 cscale=1
* looser vntol and abstol keep Newton from stalling on the extracted kit cells
.options method=gear vntol=1e-5 abstol=1e-10

* supplies ramp from zero and the run starts with uic, because the operating point of
* the dynamic latches and flops does not converge, and por holds div2 through the ramp
Vdd vdd 0 pwl(0 0 100p {vdd})
Vddck vddck 0 pwl(0 0 100p {vdd})
Vdddiv vdddiv 0 pwl(0 0 100p {vdd})
Vddlm vddlm 0 pwl(0 0 100p {vdd})
Vddmux vddmux 0 pwl(0 0 100p {vdd})
Ven en 0 pwl(0 0 100p {vdd})

* clock sources, 10 ps edges through the kit x4 buffer
Vck0s ck0s 0 pulse(0 {vdd} 245.00p 10p 10p 115p 250p)
Xbck0 0 vdd ck0s ck0 BUFx4_ASAP7_75t_R
Vck90s ck90s 0 pulse(0 {vdd} 307.50p 10p 10p 115p 250p)
Xbck90 0 vdd ck90s ck90 BUFx4_ASAP7_75t_R
Vck180s ck180s 0 pulse({vdd} 0 245.00p 10p 10p 115p 250p)
Xbck180 0 vdd ck180s ck180 BUFx4_ASAP7_75t_R
Vck270s ck270s 0 pulse({vdd} 0 307.50p 10p 10p 115p 250p)
Xbck270 0 vdd ck270s ck270 BUFx4_ASAP7_75t_R

* power-on reset, high then low through the kit x2 inverter
Vpors pors 0 pwl(0 0 1120.0p 0 1130.0p {vdd})
Xipor 0 vdd pors por INVx2_ASAP7_75t_R

* PRBS7 data, d<j> = s[8p + j], changed at the falling ck2 edge (sources complemented)
Vd0s d0s 0 pwl(0.0p 0 2567.0p 0 2577.0p {vdd} 4067.0p {vdd} 4077.0p 0 4567.0p 0
+ 4577.0p {vdd} 5067.0p {vdd} 5077.0p 0 6067.0p 0 6077.0p {vdd} 7067.0p {vdd}
+ 7077.0p 0 8567.0p 0 8577.0p {vdd} 9067.0p {vdd} 9077.0p 0 9567.0p 0
+ 9577.0p {vdd} 10067.0p {vdd} 10077.0p 0 10567.0p 0 10577.0p {vdd} 11567.0p {vdd}
+ 11577.0p 0 14067.0p 0 14077.0p {vdd} 14567.0p {vdd} 14577.0p 0 15067.0p 0
+ 15077.0p {vdd} 17067.0p {vdd} 17077.0p 0 18567.0p 0 18577.0p {vdd} 20067.0p {vdd}
+ 20077.0p 0 20567.0p 0 20577.0p {vdd} 21567.0p {vdd} 21577.0p 0 22067.0p 0
+ 22077.0p {vdd} 23067.0p {vdd} 23077.0p 0 24067.0p 0 24077.0p {vdd} 24567.0p {vdd}
+ 24577.0p 0 25567.0p 0 25577.0p {vdd} 26067.0p {vdd} 26077.0p 0 26567.0p 0
+ 26577.0p {vdd} 27067.0p {vdd} 27077.0p 0 28067.0p 0 28077.0p {vdd} 28567.0p {vdd}
+ 28577.0p 0 30567.0p 0 30577.0p {vdd} 31067.0p {vdd} 31077.0p 0 32067.0p 0
+ 32077.0p {vdd} 33567.0p {vdd} 33577.0p 0 34567.0p 0 34577.0p {vdd} 35067.0p {vdd}
+ 35077.0p 0 35567.0p 0 35577.0p {vdd} 36567.0p {vdd} 36577.0p 0 37067.0p 0
+ 37077.0p {vdd} 37567.0p {vdd} 37577.0p 0 39067.0p 0 39077.0p {vdd} 39567.0p {vdd}
+ 39577.0p 0 41067.0p 0 41077.0p {vdd} 42067.0p {vdd} 42077.0p 0 43067.0p 0
+ 43077.0p {vdd} 44067.0p {vdd} 44077.0p 0 44567.0p 0 44577.0p {vdd} 45067.0p {vdd}
+ 45077.0p 0 45567.0p 0 45577.0p {vdd} 46067.0p {vdd} 46077.0p 0 46567.0p 0
+ 46577.0p {vdd} 47067.0p {vdd} 47077.0p 0 50567.0p 0 50577.0p {vdd} 53567.0p {vdd}
+ 53577.0p 0 54067.0p 0 54077.0p {vdd} 56567.0p {vdd} 56577.0p 0 57567.0p 0
+ 57577.0p {vdd} 59567.0p {vdd} 59577.0p 0 60067.0p 0 60077.0p {vdd}
+ )
Xid0 0 vdd d0s d0 INVx2_ASAP7_75t_R
Vd1s d1s 0 pwl(0.0p 0 2567.0p 0 2577.0p {vdd} 3567.0p {vdd} 3577.0p 0 6067.0p 0
+ 6077.0p {vdd} 6567.0p {vdd} 6577.0p 0 7067.0p 0 7077.0p {vdd} 9067.0p {vdd}
+ 9077.0p 0 10567.0p 0 10577.0p {vdd} 12067.0p {vdd} 12077.0p 0 12567.0p 0
+ 12577.0p {vdd} 13567.0p {vdd} 13577.0p 0 14067.0p 0 14077.0p {vdd} 15067.0p {vdd}
+ 15077.0p 0 16067.0p 0 16077.0p {vdd} 16567.0p {vdd} 16577.0p 0 17567.0p 0
+ 17577.0p {vdd} 18067.0p {vdd} 18077.0p 0 18567.0p 0 18577.0p {vdd} 19067.0p {vdd}
+ 19077.0p 0 20067.0p 0 20077.0p {vdd} 20567.0p {vdd} 20577.0p 0 22567.0p 0
+ 22577.0p {vdd} 23067.0p {vdd} 23077.0p 0 24067.0p 0 24077.0p {vdd} 25567.0p {vdd}
+ 25577.0p 0 26567.0p 0 26577.0p {vdd} 27067.0p {vdd} 27077.0p 0 27567.0p 0
+ 27577.0p {vdd} 28567.0p {vdd} 28577.0p 0 29067.0p 0 29077.0p {vdd} 29567.0p {vdd}
+ 29577.0p 0 31067.0p 0 31077.0p {vdd} 31567.0p {vdd} 31577.0p 0 33067.0p 0
+ 33077.0p {vdd} 34067.0p {vdd} 34077.0p 0 35067.0p 0 35077.0p {vdd} 36067.0p {vdd}
+ 36077.0p 0 36567.0p 0 36577.0p {vdd} 37067.0p {vdd} 37077.0p 0 37567.0p 0
+ 37577.0p {vdd} 38067.0p {vdd} 38077.0p 0 38567.0p 0 38577.0p {vdd} 39067.0p {vdd}
+ 39077.0p 0 42567.0p 0 42577.0p {vdd} 45567.0p {vdd} 45577.0p 0 46067.0p 0
+ 46077.0p {vdd} 48567.0p {vdd} 48577.0p 0 49567.0p 0 49577.0p {vdd} 51567.0p {vdd}
+ 51577.0p 0 52067.0p 0 52077.0p {vdd} 52567.0p {vdd} 52577.0p 0 53067.0p 0
+ 53077.0p {vdd} 54567.0p {vdd} 54577.0p 0 56567.0p 0 56577.0p {vdd} 57567.0p {vdd}
+ 57577.0p 0 58067.0p 0 58077.0p {vdd} 59567.0p {vdd} 59577.0p 0 60067.0p 0
+ 60077.0p {vdd}
+ )
Xid1 0 vdd d1s d1 INVx2_ASAP7_75t_R
Vd2s d2s 0 pwl(0.0p 0 2567.0p 0 2577.0p {vdd} 4067.0p {vdd} 4077.0p 0 4567.0p 0
+ 4577.0p {vdd} 5567.0p {vdd} 5577.0p 0 6067.0p 0 6077.0p {vdd} 7067.0p {vdd}
+ 7077.0p 0 8067.0p 0 8077.0p {vdd} 8567.0p {vdd} 8577.0p 0 9567.0p 0
+ 9577.0p {vdd} 10067.0p {vdd} 10077.0p 0 10567.0p 0 10577.0p {vdd} 11067.0p {vdd}
+ 11077.0p 0 12067.0p 0 12077.0p {vdd} 12567.0p {vdd} 12577.0p 0 14567.0p 0
+ 14577.0p {vdd} 15067.0p {vdd} 15077.0p 0 16067.0p 0 16077.0p {vdd} 17567.0p {vdd}
+ 17577.0p 0 18567.0p 0 18577.0p {vdd} 19067.0p {vdd} 19077.0p 0 19567.0p 0
+ 19577.0p {vdd} 20567.0p {vdd} 20577.0p 0 21067.0p 0 21077.0p {vdd} 21567.0p {vdd}
+ 21577.0p 0 23067.0p 0 23077.0p {vdd} 23567.0p {vdd} 23577.0p 0 25067.0p 0
+ 25077.0p {vdd} 26067.0p {vdd} 26077.0p 0 27067.0p 0 27077.0p {vdd} 28067.0p {vdd}
+ 28077.0p 0 28567.0p 0 28577.0p {vdd} 29067.0p {vdd} 29077.0p 0 29567.0p 0
+ 29577.0p {vdd} 30067.0p {vdd} 30077.0p 0 30567.0p 0 30577.0p {vdd} 31067.0p {vdd}
+ 31077.0p 0 34567.0p 0 34577.0p {vdd} 37567.0p {vdd} 37577.0p 0 38067.0p 0
+ 38077.0p {vdd} 40567.0p {vdd} 40577.0p 0 41567.0p 0 41577.0p {vdd} 43567.0p {vdd}
+ 43577.0p 0 44067.0p 0 44077.0p {vdd} 44567.0p {vdd} 44577.0p 0 45067.0p 0
+ 45077.0p {vdd} 46567.0p {vdd} 46577.0p 0 48567.0p 0 48577.0p {vdd} 49567.0p {vdd}
+ 49577.0p 0 50067.0p 0 50077.0p {vdd} 51567.0p {vdd} 51577.0p 0 52067.0p 0
+ 52077.0p {vdd} 52567.0p {vdd} 52577.0p 0 53567.0p 0 53577.0p {vdd} 54567.0p {vdd}
+ 54577.0p 0 56067.0p 0 56077.0p {vdd} 56567.0p {vdd} 56577.0p 0 57067.0p 0
+ 57077.0p {vdd} 57567.0p {vdd} 57577.0p 0 58067.0p 0 58077.0p {vdd} 59067.0p {vdd}
+ 59077.0p 0
+ )
Xid2 0 vdd d2s d2 INVx2_ASAP7_75t_R
Vd3s d3s 0 pwl(0.0p 0 2567.0p 0 2577.0p {vdd} 3067.0p {vdd} 3077.0p 0 4067.0p 0
+ 4077.0p {vdd} 4567.0p {vdd} 4577.0p 0 6567.0p 0 6577.0p {vdd} 7067.0p {vdd}
+ 7077.0p 0 8067.0p 0 8077.0p {vdd} 9567.0p {vdd} 9577.0p 0 10567.0p 0
+ 10577.0p {vdd} 11067.0p {vdd} 11077.0p 0 11567.0p 0 11577.0p {vdd} 12567.0p {vdd}
+ 12577.0p 0 13067.0p 0 13077.0p {vdd} 13567.0p {vdd} 13577.0p 0 15067.0p 0
+ 15077.0p {vdd} 15567.0p {vdd} 15577.0p 0 17067.0p 0 17077.0p {vdd} 18067.0p {vdd}
+ 18077.0p 0 19067.0p 0 19077.0p {vdd} 20067.0p {vdd} 20077.0p 0 20567.0p 0
+ 20577.0p {vdd} 21067.0p {vdd} 21077.0p 0 21567.0p 0 21577.0p {vdd} 22067.0p {vdd}
+ 22077.0p 0 22567.0p 0 22577.0p {vdd} 23067.0p {vdd} 23077.0p 0 26567.0p 0
+ 26577.0p {vdd} 29567.0p {vdd} 29577.0p 0 30067.0p 0 30077.0p {vdd} 32567.0p {vdd}
+ 32577.0p 0 33567.0p 0 33577.0p {vdd} 35567.0p {vdd} 35577.0p 0 36067.0p 0
+ 36077.0p {vdd} 36567.0p {vdd} 36577.0p 0 37067.0p 0 37077.0p {vdd} 38567.0p {vdd}
+ 38577.0p 0 40567.0p 0 40577.0p {vdd} 41567.0p {vdd} 41577.0p 0 42067.0p 0
+ 42077.0p {vdd} 43567.0p {vdd} 43577.0p 0 44067.0p 0 44077.0p {vdd} 44567.0p {vdd}
+ 44577.0p 0 45567.0p 0 45577.0p {vdd} 46567.0p {vdd} 46577.0p 0 48067.0p 0
+ 48077.0p {vdd} 48567.0p {vdd} 48577.0p 0 49067.0p 0 49077.0p {vdd} 49567.0p {vdd}
+ 49577.0p 0 50067.0p 0 50077.0p {vdd} 51067.0p {vdd} 51077.0p 0 53567.0p 0
+ 53577.0p {vdd} 54067.0p {vdd} 54077.0p 0 54567.0p 0 54577.0p {vdd} 56567.0p {vdd}
+ 56577.0p 0 58067.0p 0 58077.0p {vdd} 59567.0p {vdd} 59577.0p 0 60067.0p 0
+ 60077.0p {vdd}
+ )
Xid3 0 vdd d3s d3 INVx2_ASAP7_75t_R
Vd4s d4s 0 pwl(0.0p 0 2567.0p 0 2577.0p {vdd} 3067.0p {vdd} 3077.0p 0 3567.0p 0
+ 3577.0p {vdd} 4567.0p {vdd} 4577.0p 0 5067.0p 0 5077.0p {vdd} 5567.0p {vdd}
+ 5577.0p 0 7067.0p 0 7077.0p {vdd} 7567.0p {vdd} 7577.0p 0 9067.0p 0
+ 9077.0p {vdd} 10067.0p {vdd} 10077.0p 0 11067.0p 0 11077.0p {vdd} 12067.0p {vdd}
+ 12077.0p 0 12567.0p 0 12577.0p {vdd} 13067.0p {vdd} 13077.0p 0 13567.0p 0
+ 13577.0p {vdd} 14067.0p {vdd} 14077.0p 0 14567.0p 0 14577.0p {vdd} 15067.0p {vdd}
+ 15077.0p 0 18567.0p 0 18577.0p {vdd} 21567.0p {vdd} 21577.0p 0 22067.0p 0
+ 22077.0p {vdd} 24567.0p {vdd} 24577.0p 0 25567.0p 0 25577.0p {vdd} 27567.0p {vdd}
+ 27577.0p 0 28067.0p 0 28077.0p {vdd} 28567.0p {vdd} 28577.0p 0 29067.0p 0
+ 29077.0p {vdd} 30567.0p {vdd} 30577.0p 0 32567.0p 0 32577.0p {vdd} 33567.0p {vdd}
+ 33577.0p 0 34067.0p 0 34077.0p {vdd} 35567.0p {vdd} 35577.0p 0 36067.0p 0
+ 36077.0p {vdd} 36567.0p {vdd} 36577.0p 0 37567.0p 0 37577.0p {vdd} 38567.0p {vdd}
+ 38577.0p 0 40067.0p 0 40077.0p {vdd} 40567.0p {vdd} 40577.0p 0 41067.0p 0
+ 41077.0p {vdd} 41567.0p {vdd} 41577.0p 0 42067.0p 0 42077.0p {vdd} 43067.0p {vdd}
+ 43077.0p 0 45567.0p 0 45577.0p {vdd} 46067.0p {vdd} 46077.0p 0 46567.0p 0
+ 46577.0p {vdd} 48567.0p {vdd} 48577.0p 0 50067.0p 0 50077.0p {vdd} 51567.0p {vdd}
+ 51577.0p 0 52067.0p 0 52077.0p {vdd} 53067.0p {vdd} 53077.0p 0 53567.0p 0
+ 53577.0p {vdd} 54567.0p {vdd} 54577.0p 0 55567.0p 0 55577.0p {vdd} 56067.0p {vdd}
+ 56077.0p 0 57067.0p 0 57077.0p {vdd} 57567.0p {vdd} 57577.0p 0 58067.0p 0
+ 58077.0p {vdd} 58567.0p {vdd} 58577.0p 0 59567.0p 0 59577.0p {vdd} 60067.0p {vdd}
+ 60077.0p 0
+ )
Xid4 0 vdd d4s d4 INVx2_ASAP7_75t_R
Vd5s d5s 0 pwl(0.0p 0 3067.0p 0 3077.0p {vdd} 4067.0p {vdd} 4077.0p 0 4567.0p 0
+ 4577.0p {vdd} 5067.0p {vdd} 5077.0p 0 5567.0p 0 5577.0p {vdd} 6067.0p {vdd}
+ 6077.0p 0 6567.0p 0 6577.0p {vdd} 7067.0p {vdd} 7077.0p 0 10567.0p 0
+ 10577.0p {vdd} 13567.0p {vdd} 13577.0p 0 14067.0p 0 14077.0p {vdd} 16567.0p {vdd}
+ 16577.0p 0 17567.0p 0 17577.0p {vdd} 19567.0p {vdd} 19577.0p 0 20067.0p 0
+ 20077.0p {vdd} 20567.0p {vdd} 20577.0p 0 21067.0p 0 21077.0p {vdd} 22567.0p {vdd}
+ 22577.0p 0 24567.0p 0 24577.0p {vdd} 25567.0p {vdd} 25577.0p 0 26067.0p 0
+ 26077.0p {vdd} 27567.0p {vdd} 27577.0p 0 28067.0p 0 28077.0p {vdd} 28567.0p {vdd}
+ 28577.0p 0 29567.0p 0 29577.0p {vdd} 30567.0p {vdd} 30577.0p 0 32067.0p 0
+ 32077.0p {vdd} 32567.0p {vdd} 32577.0p 0 33067.0p 0 33077.0p {vdd} 33567.0p {vdd}
+ 33577.0p 0 34067.0p 0 34077.0p {vdd} 35067.0p {vdd} 35077.0p 0 37567.0p 0
+ 37577.0p {vdd} 38067.0p {vdd} 38077.0p 0 38567.0p 0 38577.0p {vdd} 40567.0p {vdd}
+ 40577.0p 0 42067.0p 0 42077.0p {vdd} 43567.0p {vdd} 43577.0p 0 44067.0p 0
+ 44077.0p {vdd} 45067.0p {vdd} 45077.0p 0 45567.0p 0 45577.0p {vdd} 46567.0p {vdd}
+ 46577.0p 0 47567.0p 0 47577.0p {vdd} 48067.0p {vdd} 48077.0p 0 49067.0p 0
+ 49077.0p {vdd} 49567.0p {vdd} 49577.0p 0 50067.0p 0 50077.0p {vdd} 50567.0p {vdd}
+ 50577.0p 0 51567.0p 0 51577.0p {vdd} 52067.0p {vdd} 52077.0p 0 54067.0p 0
+ 54077.0p {vdd} 54567.0p {vdd} 54577.0p 0 55567.0p 0 55577.0p {vdd} 57067.0p {vdd}
+ 57077.0p 0 58067.0p 0 58077.0p {vdd} 58567.0p {vdd} 58577.0p 0 59067.0p 0
+ 59077.0p {vdd} 60067.0p {vdd} 60077.0p 0
+ )
Xid5 0 vdd d5s d5 INVx2_ASAP7_75t_R
Vd6s d6s 0 pwl(0.0p 0 2567.0p 0 2577.0p {vdd} 5567.0p {vdd} 5577.0p 0 6067.0p 0
+ 6077.0p {vdd} 8567.0p {vdd} 8577.0p 0 9567.0p 0 9577.0p {vdd} 11567.0p {vdd}
+ 11577.0p 0 12067.0p 0 12077.0p {vdd} 12567.0p {vdd} 12577.0p 0 13067.0p 0
+ 13077.0p {vdd} 14567.0p {vdd} 14577.0p 0 16567.0p 0 16577.0p {vdd} 17567.0p {vdd}
+ 17577.0p 0 18067.0p 0 18077.0p {vdd} 19567.0p {vdd} 19577.0p 0 20067.0p 0
+ 20077.0p {vdd} 20567.0p {vdd} 20577.0p 0 21567.0p 0 21577.0p {vdd} 22567.0p {vdd}
+ 22577.0p 0 24067.0p 0 24077.0p {vdd} 24567.0p {vdd} 24577.0p 0 25067.0p 0
+ 25077.0p {vdd} 25567.0p {vdd} 25577.0p 0 26067.0p 0 26077.0p {vdd} 27067.0p {vdd}
+ 27077.0p 0 29567.0p 0 29577.0p {vdd} 30067.0p {vdd} 30077.0p 0 30567.0p 0
+ 30577.0p {vdd} 32567.0p {vdd} 32577.0p 0 34067.0p 0 34077.0p {vdd} 35567.0p {vdd}
+ 35577.0p 0 36067.0p 0 36077.0p {vdd} 37067.0p {vdd} 37077.0p 0 37567.0p 0
+ 37577.0p {vdd} 38567.0p {vdd} 38577.0p 0 39567.0p 0 39577.0p {vdd} 40067.0p {vdd}
+ 40077.0p 0 41067.0p 0 41077.0p {vdd} 41567.0p {vdd} 41577.0p 0 42067.0p 0
+ 42077.0p {vdd} 42567.0p {vdd} 42577.0p 0 43567.0p 0 43577.0p {vdd} 44067.0p {vdd}
+ 44077.0p 0 46067.0p 0 46077.0p {vdd} 46567.0p {vdd} 46577.0p 0 47567.0p 0
+ 47577.0p {vdd} 49067.0p {vdd} 49077.0p 0 50067.0p 0 50077.0p {vdd} 50567.0p {vdd}
+ 50577.0p 0 51067.0p 0 51077.0p {vdd} 52067.0p {vdd} 52077.0p 0 52567.0p 0
+ 52577.0p {vdd} 53067.0p {vdd} 53077.0p 0 54567.0p 0 54577.0p {vdd} 55067.0p {vdd}
+ 55077.0p 0 56567.0p 0 56577.0p {vdd} 57567.0p {vdd} 57577.0p 0 58567.0p 0
+ 58577.0p {vdd} 59567.0p {vdd} 59577.0p 0 60067.0p 0 60077.0p {vdd}
+ )
Xid6 0 vdd d6s d6 INVx2_ASAP7_75t_R
Vd7s d7s 0 pwl(0.0p {vdd} 3567.0p {vdd} 3577.0p 0 4067.0p 0 4077.0p {vdd} 4567.0p {vdd}
+ 4577.0p 0 5067.0p 0 5077.0p {vdd} 6567.0p {vdd} 6577.0p 0 8567.0p 0
+ 8577.0p {vdd} 9567.0p {vdd} 9577.0p 0 10067.0p 0 10077.0p {vdd} 11567.0p {vdd}
+ 11577.0p 0 12067.0p 0 12077.0p {vdd} 12567.0p {vdd} 12577.0p 0 13567.0p 0
+ 13577.0p {vdd} 14567.0p {vdd} 14577.0p 0 16067.0p 0 16077.0p {vdd} 16567.0p {vdd}
+ 16577.0p 0 17067.0p 0 17077.0p {vdd} 17567.0p {vdd} 17577.0p 0 18067.0p 0
+ 18077.0p {vdd} 19067.0p {vdd} 19077.0p 0 21567.0p 0 21577.0p {vdd} 22067.0p {vdd}
+ 22077.0p 0 22567.0p 0 22577.0p {vdd} 24567.0p {vdd} 24577.0p 0 26067.0p 0
+ 26077.0p {vdd} 27567.0p {vdd} 27577.0p 0 28067.0p 0 28077.0p {vdd} 29067.0p {vdd}
+ 29077.0p 0 29567.0p 0 29577.0p {vdd} 30567.0p {vdd} 30577.0p 0 31567.0p 0
+ 31577.0p {vdd} 32067.0p {vdd} 32077.0p 0 33067.0p 0 33077.0p {vdd} 33567.0p {vdd}
+ 33577.0p 0 34067.0p 0 34077.0p {vdd} 34567.0p {vdd} 34577.0p 0 35567.0p 0
+ 35577.0p {vdd} 36067.0p {vdd} 36077.0p 0 38067.0p 0 38077.0p {vdd} 38567.0p {vdd}
+ 38577.0p 0 39567.0p 0 39577.0p {vdd} 41067.0p {vdd} 41077.0p 0 42067.0p 0
+ 42077.0p {vdd} 42567.0p {vdd} 42577.0p 0 43067.0p 0 43077.0p {vdd} 44067.0p {vdd}
+ 44077.0p 0 44567.0p 0 44577.0p {vdd} 45067.0p {vdd} 45077.0p 0 46567.0p 0
+ 46577.0p {vdd} 47067.0p {vdd} 47077.0p 0 48567.0p 0 48577.0p {vdd} 49567.0p {vdd}
+ 49577.0p 0 50567.0p 0 50577.0p {vdd} 51567.0p {vdd} 51577.0p 0 52067.0p 0
+ 52077.0p {vdd} 52567.0p {vdd} 52577.0p 0 53067.0p 0 53077.0p {vdd} 53567.0p {vdd}
+ 53577.0p 0 54067.0p 0 54077.0p {vdd} 54567.0p {vdd} 54577.0p 0 58067.0p 0
+ 58077.0p {vdd}
+ )
Xid7 0 vdd d7s d7 INVx2_ASAP7_75t_R

* blocks
Xckbuf ck0 ck90 ck180 ck270 k0 k90 k180 k270 vddck 0 ckbuf cw={cw}
Xdiv2 k0 k180 por ck2 ck2b ckw vdddiv 0 div2 cw={cw}
Xlm84 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b en q0 q1 q2 q3 vddlm 0 lm84 cw={cw}
Xmux41 q0 q1 q2 q3 k0 k90 k180 k270 en ser serb tog vddmux 0 mux41 cw={cw}

* loads
Cser ser 0 3f
Cserb serb 0 3f
Ctog tog 0 1.5f
Cckw ckw 0 2f

.tran 1p 60n 0 2p uic

.control
run

let vhalf = 0.5*vecmax(v(vdd))
let vlo = 0.1*vecmax(v(vdd))
let vhi = 0.9*vecmax(v(vdd))

* clock phases and edges, one late k0 period
meas tran tk0r when v(k0)=$&vhalf rise=1 td=40n
meas tran tk90r when v(k90)=$&vhalf rise=1 td=$&tk0r
meas tran tk180r when v(k180)=$&vhalf rise=1 td=$&tk0r
meas tran tk270r when v(k270)=$&vhalf rise=1 td=$&tk0r
meas tran tk0f when v(k0)=$&vhalf fall=1 td=$&tk0r
meas tran tk90f when v(k90)=$&vhalf fall=1 td=$&tk0r
let tk0r100 = tk0r + 100p
meas tran tk180f when v(k180)=$&vhalf fall=1 td=$&tk0r100
meas tran tk270f when v(k270)=$&vhalf fall=1 td=$&tk0r
let k90_rise_err_ps = (tk90r - tk0r - 62.5p)*1e12
let k180_rise_err_ps = (tk180r - tk0r - 125p)*1e12
let k270_rise_err_ps = (tk270r - tk0r - 187.5p)*1e12
let k0_fall_err_ps = (tk0f - tk0r - 125p)*1e12
let k90_fall_err_ps = (tk90f - tk0r - 187.5p)*1e12
let k180_fall_err_ps = (tk180f - tk0r - 250p)*1e12
let k270_fall_err_ps = (tk270f - tk0r - 62.5p)*1e12
meas tran k0_rise trig v(k0) val=$&vlo rise=1 td=40n targ v(k0) val=$&vhi rise=1 td=40n
meas tran k0_fall trig v(k0) val=$&vhi fall=1 td=40n targ v(k0) val=$&vlo fall=1 td=40n
meas tran k90_rise trig v(k90) val=$&vlo rise=1 td=40n targ v(k90) val=$&vhi rise=1 td=40n
meas tran k270_rise trig v(k270) val=$&vlo rise=1 td=40n targ v(k270) val=$&vhi rise=1 td=40n
let k0_rise_ps = k0_rise*1e12
let k0_fall_ps = k0_fall*1e12
let k90_rise_ps = k90_rise*1e12
let k270_rise_ps = k270_rise*1e12

* reset release, the first ck2 edge, and the retimers' k270 rise against ck2's
meas tran tpor when v(por)=$&vhalf fall=1
meas tran tk0first when v(k0)=$&vhalf rise=1 td=$&tpor
meas tran tck2first when v(ck2)=$&vhalf rise=1 td=$&tpor
let ck2_first_rise_k0_edge = floor((tck2first - tk0first)/250p + 0.5) + 1
let ck2_first_rise_ns = tck2first*1e9
meas tran tck2r when v(ck2)=$&vhalf rise=1 td=40n
meas tran tck2bf when v(ck2b)=$&vhalf fall=1 td=40n
meas tran tck2f when v(ck2)=$&vhalf fall=1 td=40n
meas tran tck2br when v(ck2b)=$&vhalf rise=1 td=40n
let ck2_skew_rise_ps = (tck2bf - tck2r)*1e12
let ck2_skew_fall_ps = (tck2br - tck2f)*1e12
meas tran tk270ck2 when v(k270)=$&vhalf rise=1 td=$&tck2r
let k270_after_ck2_rise_ps = (tk270ck2 - tck2r)*1e12

* serial output
meas tran tsr1 when v(ser)=$&vhalf rise=1 td=40n
meas tran tsbf1 when v(serb)=$&vhalf fall=1 td=40n
meas tran tsf1 when v(ser)=$&vhalf fall=1 td=40n
meas tran tsbr1 when v(serb)=$&vhalf rise=1 td=40n
meas tran tsr2 when v(ser)=$&vhalf rise=1 td=50n
meas tran tsbf2 when v(serb)=$&vhalf fall=1 td=50n
meas tran tsf2 when v(ser)=$&vhalf fall=1 td=50n
meas tran tsbr2 when v(serb)=$&vhalf rise=1 td=50n
let skews = vector(4)
let skews[0] = abs(tsbf1 - tsr1)
let skews[1] = abs(tsbr1 - tsf1)
let skews[2] = abs(tsbf2 - tsr2)
let skews[3] = abs(tsbr2 - tsf2)
let ser_skew_ps = vecmax(skews)*1e12
meas tran ser_rise trig v(ser) val=$&vlo rise=1 td=40n targ v(ser) val=$&vhi rise=1 td=40n
meas tran ser_fall trig v(ser) val=$&vhi fall=1 td=40n targ v(ser) val=$&vlo fall=1 td=40n
let ser_rise_ps = ser_rise*1e12
let ser_fall_ps = ser_fall*1e12

* block power over six PRBS7 periods
meas tran ick avg i(vddck) from=10n to=57.625n
meas tran idiv avg i(vdddiv) from=10n to=57.625n
meas tran ilm avg i(vddlm) from=10n to=57.625n
meas tran imux avg i(vddmux) from=10n to=57.625n
let p_ckbuf_mw = -ick*vecmax(v(vdd))*1e3
let p_div2_mw = -idiv*vecmax(v(vdd))*1e3
let p_lm84_mw = -ilm*vecmax(v(vdd))*1e3
let p_mux41_mw = -imux*vecmax(v(vdd))*1e3

echo "k90_rise_err_ps = $&k90_rise_err_ps"
echo "k180_rise_err_ps = $&k180_rise_err_ps"
echo "k270_rise_err_ps = $&k270_rise_err_ps"
echo "k0_fall_err_ps = $&k0_fall_err_ps"
echo "k90_fall_err_ps = $&k90_fall_err_ps"
echo "k180_fall_err_ps = $&k180_fall_err_ps"
echo "k270_fall_err_ps = $&k270_fall_err_ps"
echo "k0_rise_ps = $&k0_rise_ps"
echo "k0_fall_ps = $&k0_fall_ps"
echo "k90_rise_ps = $&k90_rise_ps"
echo "k270_rise_ps = $&k270_rise_ps"
echo "ck2_first_rise_ns = $&ck2_first_rise_ns"
echo "ck2_first_rise_k0_edge = $&ck2_first_rise_k0_edge"
echo "ck2_skew_rise_ps = $&ck2_skew_rise_ps"
echo "ck2_skew_fall_ps = $&ck2_skew_fall_ps"
echo "k270_after_ck2_rise_ps = $&k270_after_ck2_rise_ps"
echo "ser_skew_ps = $&ser_skew_ps"
echo "ser_rise_ps = $&ser_rise_ps"
echo "ser_fall_ps = $&ser_fall_ps"
echo "p_ckbuf_mw = $&p_ckbuf_mw"
echo "p_div2_mw = $&p_div2_mw"
echo "p_lm84_mw = $&p_lm84_mw"
echo "p_mux41_mw = $&p_mux41_mw"
.endc
.end
