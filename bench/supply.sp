* Gilda bench supply: ideal source and bondwires to the die
.subckt supply vdd_die vss_die istart=6m

* The lane starts (uic) from a supply that is already up, with the die rails at vdd and the bondwires
* carrying about the lane's current. A sub-nanosecond ramp onto the 2 nH / 50 pF loop overshot to about
* 1.1 V, rang for some 7 ns and held the lane's settling bits for as long.
Vsupply supplytop 0 {vdd}
Rvdd supplytop vddbond 0.1 $ bondwire and trace loss
Lvdd vddbond vdd_die 1n ic={istart}
Lvss vss_die vssbond 1n ic={istart}
Rvss vssbond 0 0.1 $ bondwire and trace loss
.ic v(vdd_die)={vdd} v(vss_die)=0
.ends supply
