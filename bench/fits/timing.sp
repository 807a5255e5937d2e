* fit: emphasis pulse width, edges and skew at the unit gates against the td code
@setup@

.param pcal=@pcal@ ncal=@ncal@

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}
Vmid mid 0 {vdd/2}

* Each td code gets one rising and one falling ser edge, from ideal 10 ps edges through kit
* inverters, and the code moves on while the line is idle between them.
Vser_ideal ser_ideal 0 pwl(@ser_points@)
Vserb_ideal serb_ideal 0 pwl(@serb_points@)
Xser 0 vbench ser_ideal @ser@ INVx2_ASAP7_75t_R
Xserb 0 vbench serb_ideal @serb@ INVx2_ASAP7_75t_R

* enables and codes, every emphasis unit on
Von_main on_main 0 {vdd}
Von_rise on_rise 0 {vdd}
Von_fall on_fall 0 {vdd}
Vrise0 rise0 0 {vdd}
Vrise1 rise1 0 {vdd}
Vrise2 rise2 0 {vdd}
Vrise3 rise3 0 {vdd}
Vfall0 fall0 0 {vdd}
Vfall1 fall1 0 {vdd}
Vfall2 fall2 0 {vdd}
Vfall3 fall3 0 {vdd}
Vtd0 td0 0 pwl(@td0_points@)
Vtd1 td1 0 pwl(@td1_points@)
Vtd2 td2 0 pwl(@td2_points@)
Vtd3 td3 0 pwl(@td3_points@)
Vtd4 td4 0 pwl(@td4_points@)
Vpcal0 pcal0 0 {vdd*(pcal-2*floor(pcal/2))}
Vpcal1 pcal1 0 {vdd*(floor(pcal/2)-2*floor(pcal/4))}
Vpcal2 pcal2 0 {vdd*(floor(pcal/4)-2*floor(pcal/8))}
Vpcal3 pcal3 0 {vdd*(floor(pcal/8)-2*floor(pcal/16))}
Vpcal4 pcal4 0 {vdd*(floor(pcal/16)-2*floor(pcal/32))}
Vpcal5 pcal5 0 {vdd*(floor(pcal/32)-2*floor(pcal/64))}
Vncal0 ncal0 0 {vdd*(ncal-2*floor(ncal/2))}
Vncal1 ncal1 0 {vdd*(floor(ncal/2)-2*floor(ncal/4))}
Vncal2 ncal2 0 {vdd*(floor(ncal/4)-2*floor(ncal/8))}
Vncal3 ncal3 0 {vdd*(floor(ncal/8)-2*floor(ncal/16))}
Vncal4 ncal4 0 {vdd*(floor(ncal/16)-2*floor(ncal/32))}
Vncal5 ncal5 0 {vdd*(floor(ncal/32)-2*floor(ncal/64))}

* delay line, edge gates, predriver, and both sides or their units' data gates
@instances@

@load@

.options rshunt=1e10
* With the units' data gates alone at ff, trapezoidal integration stopped at 0.73 ns and gear with
* the charge fit's looser tolerances at 1.23 ns, both with a time step too small at the ser inverter.
.options klu noopiter gminsteps=0 method=gear

.tran 1p @stop@ 0 @step@

.control
set wr_singlescale
set wr_vecnames
save @probes@
* Source stepping alone, as set above, finds the operating point at tt, ss and ff. At -5 C with rscale
* 1.2 it diverges to NaN near a tenth of the supply, and ngspice's transient fallback at its default
* 100 ns steps fails as well, so the fallback ramps the supplies over 200 ps and runs 1 ns at 2 ps.
optran 0 0 1 2p 1n 200p
run
wrdata @wave@ @probes@
.endc
.end
