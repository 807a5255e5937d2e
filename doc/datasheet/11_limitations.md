## Limitations

The items below are open (signoff/pending). The logic's layout flow runs but does not close timing
yet and no bench reads it, so the flow rows above show "not run". The doubled-wire study has run
only in part, and with 0.30 fF the lane's fits stop at ss. The 8 Gb/s lane ran on the
16 Gb/s codes, because no 8 Gb/s code search is built. The predriver's P/N skew at ss and the
serialiser's skew at ss are over their budgets, the fits and the calibration bench take longer than
aimed at, and the ripple at ff is over the 20 mV aimed at while it meets the 25 mV stretch row.
The model's supply overstates the traffic and wake ripple. The calibration misses the nearest code
in about 12.5 % of cases, and its two input orders still sit up to 2 codes apart.
