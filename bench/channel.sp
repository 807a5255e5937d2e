* Gilda far end: pads, bondwires, module capacitors, VCSEL and optics

* Rate-equation optics. Node voltages are currents in mA (1 V = 1 mA) and
* time derivatives are B-source currents into 1 F, so the states stay near unity.
* The photon state is the log of the photon density, which keeps it positive.
.subckt optics junction opt
.param ith=0.8 $ threshold, mA
.param itr=0.4 $ transparency, mA
.param tcarrier=1n $ carrier lifetime
.param tphoton=3p $ photon lifetime
.param comp=0.0829 $ gain compression, per mA of photon state
.param spont=1e-4 $ spontaneous emission into the mode
.param kout={1+comp*(ith-itr)} $ opt equals the junction current at DC above threshold

* gain, unity at lasing
Bgain gain 0 V=(v(carrier)-itr)/(ith-itr)/(1+comp*exp(v(logphoton)))

* carriers
Bcarrier 0 carrier I=(v(junction)-v(carrier)-v(gain)*exp(v(logphoton)))/tcarrier
Ccarrier carrier 0 1 ic=0.935 $ ic: the 5 mA bias point, for runs that start with uic

* photons
Bphoton 0 logphoton I=(v(gain)-1+spont*max(v(carrier),0)*exp(-v(logphoton)))/tphoton
Cphoton logphoton 0 1 ic=1.402 $ ic: ln of the photon state at the 5 mA bias

* Start Newton near the 5 mA bias, because from zero the log state takes a huge first step
.nodeset v(carrier)=0.93 v(logphoton)=1.4

* equivalent VCSEL current
Bout opt 0 V=ith+kout*exp(v(logphoton))
.ends optics

.subckt channel padp padn opt vss_die

* pads
* The pad metal and the ESD diodes face the substrate, which is vss_die, so their charge returns
* through the die's rails and not through the board.
Cpadp padp vss_die {150f*cscale} $ pad and ESD
Cpadn padn vss_die {150f*cscale} $ pad and ESD

* bondwires
Lwirep padp wirep 300p
Lwiren padn wiren 300p

* module coupling
Ccouplep wirep anode 200p $ .ic wirep at the pad mean, anode at 0.25 V
Ccouplen wiren cathode 200p $ .ic wiren at the pad mean, cathode at 0 V

* VCSEL. Rjunction returns through a 0 V source, because an .ic on the cathode keeps only
* branch currents in that node's row, and without one Lbiask would start with no current.
Rjunction anode sense 50
Vjunction sense cathode 0
Cjunction anode cathode 300f

* module bias
Ibias 0 biasfeed 5m
Lbiasa biasfeed anode 1u ic=5m $ ic: the bias already flows at t = 0
Lbiask cathode 0 1u ic=5m $ ic: the bias already flows at t = 0

* optics
Bjunction junction 0 V=20*v(anode,cathode) $ junction current in mA
Xoptics junction opt optics
.ends channel
