## Limitations

The items below are open (signoff/pending). The logic's layout flow, the budget script, the
doubled-wire study and the 8 Gb/s lane on transistors are not built or run yet, so the flow rows
above show "not run". The predriver's P/N skew at ss and the serialiser's skew at ss are over
their budgets, the fits and the calibration bench take longer than aimed at, and the ripple at ff
is over the 20 mV aimed at while it meets the 25 mV stretch row. The model's supply overstates
the traffic and wake ripple. The calibration misses the nearest code in about 12.5 % of cases,
and its two input orders still sit up to 2 codes apart.
