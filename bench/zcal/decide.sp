* zcal: one comparator decision of one sample, its inputs at the replica's DC levels
@setup@
.options rshunt=1e10 method=gear reltol=1e-4

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* controls, stepped by the bench
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vswap swap 0 0
Vclk clk 0 pulse(0 {vdd} @clock_delay@ 20p 20p 2n 4n)

* inputs through the replica's and vref's own source impedance
* The comparator's kickback settles between decisions in the logic's settle time, so every decision
* starts from the DC levels.
Vnode node_level 0 0
Rnode node_level node @node_ohm@
Cnode node 0 150f
Vref vref_level 0 0
Rref vref_level vref @vref_ohm@
Cref vref 0 {1p*cscale}

Xcmp node vref clk swap t0 t1 t2 t3 t4 out vdd vss @cmp@
.end
