* Gilda bench supply: ideal source and bondwires to the die
.subckt supply vdd_die vss_die ramp=0.4n
* The lane starts from zero (uic), so the supply ramps up rather than stepping onto the 2 nH / 50 pF loop.
Vsupply supplytop 0 pwl(0 0 {ramp} {vdd})
Rvdd supplytop vddbond 0.1 $ bondwire and trace loss
Lvdd vddbond vdd_die 1n
Lvss vss_die vssbond 1n
Rvss vssbond 0 0.1 $ bondwire and trace loss
.ends supply
