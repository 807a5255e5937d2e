* keeper: weak pair that parks a pad at vdd/2 while the main group is off
.subckt keeper keep pad vdd vss cw=0.15f

* enable complement
Nkeepbp keepb keep vdd vdd pmos_rvt l=20n nfin=1 $ static gate, smallest device
Nkeepbn keepb keep vss vss nmos_rvt l=20n nfin=1 $ static gate, smallest device

* parking pair
Nkeepup keepup keepb vdd vdd pmos_rvt l=20n nfin=4 $ a fifth of the branch, balances the nmos
Rkeepup keepup pad {10k*rscale} $ with the pull-down 6 kohm at vdd/2, 1.2 us on 200 pF
Nkeepdn keepdn keep vss vss nmos_rvt l=20n nfin=3 $ a fifth of the branch, balances the pmos
Rkeepdn keepdn pad {10k*rscale} $ equal to the pull-up so the pad idles at vdd/2

Cw_keepb keepb vss {cw*cscale} $ wire estimate
Cw_keepup keepup vss {cw*cscale} $ wire estimate
Cw_keepdn keepdn vss {cw*cscale} $ wire estimate
.ends keeper
