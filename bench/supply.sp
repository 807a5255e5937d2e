* Gilda bench supply: ideal source and bondwires to the die
.subckt supply vdd_die vss_die istart=6m

* The lane starts (uic) from a supply that is already up, with the die rails at vdd and the bondwires
* carrying the lane's traffic current (istart), so the supply does not ring when traffic starts.
* A sub-nanosecond ramp onto the 2 nH / 50 pF loop overshot to about 1.1 V and rang for some 7 ns.
Vsupply supplytop 0 {vdd}
Rvdd supplytop vddbond 0.1 $ bondwire and trace loss
Lvdd vddbond vdd_die 1n ic={istart}
Lvss vss_die vssbond 1n ic={istart}
Rvss vssbond 0 0.1 $ bondwire and trace loss

* Bondwire loss at high frequency. With the pads on the die, nothing but these two inductors ties the
* die's common mode to the board, and trapezoidal integration rang it at half the time step's rate
* (39 mV peak to peak at tt). 1 kohm across each wire damps that and adds 0.01 ohm of series loss at
* the supply loop's 540 MHz.
Rvddloss vddbond vdd_die 1k
Rvssloss vss_die vssbond 1k

* die rails less the drop of istart across Rvdd and Rvss
.ic v(vdd_die)={vdd-0.1*istart} v(vss_die)={0.1*istart}
.ends supply
