## Pins

The analog part is the lane (subcircuit lane in `lane/lane.sp`) with the calibration cells beside it
(replica, cmp and vref), and the digital part is gilda_logic. The table lists the lane's pins and the
replica's pad. A pin driven by gilda_logic connects to the logic's port of the same name, and the
integrator connects the rest.

| pin | cell | direction | connects to |
|---|---|---|---|
| ck0, ck90, ck180, ck270 | lane | in | the four 4 GHz clock phases, a quarter period apart |
| por | lane | in | power-on reset of the clock divider, high in reset (gilda_logic's por_n is low in reset) |
| padp, padn | lane | out | the VCSEL's anode and cathode, through the signal bondwires and the module's coupling capacitors |
| vdd, vss | lane | supply | the supply and ground bondwires (the decap is inside the lane) |
| ckw | lane | out | gilda_logic's ckw, 2 GHz from the divider |
| d0 to d7 | lane | in | gilda_logic's d[7:0] |
| en, on_main, on_rise, on_fall, on_dummy | lane | in | gilda_logic's clock gate and group enables |
| td0 to td4, rise0 to rise3, fall0 to fall3 | lane | in | gilda_logic's td, rise and fall |
| pcal0 to pcal5, ncal0 to ncal5 | lane | in | gilda_logic's pcal and ncal |
| rcal | replica | analog | the precision resistor Rprec, returned to the board's ground (Impedance calibration, below) |

The replica, the comparator and vref take gilda_logic's cal_ outputs, and the comparator's out
drives cmp_out. The comparator's inp takes the replica's node and inn takes vref, so out is high
when the node is above vref with swap low. Wired the other way round, the calibration fails. The
VCSEL's DC bias comes from the module through its own bias inductors, not from the lane.

### Ports of gilda_logic

<!-- include doc/logic.md#Ports of gilda_logic -->
