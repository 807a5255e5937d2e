## Performance

<!-- run -->

Every row of the specification is listed at each corner where it is judged, with its limit, the
figure, the margin (positive when met), the bench that measured it and what it was measured on. A
transistor figure comes from the schematic netlist, so it is pre-layout, and a short transistor
run proves no low error rate. A model figure is an estimate under 20 uA rms of noise at the optical
output and 0.3 ps rms of jitter on each phase edge. A figure that the run did not give is shown as
missing with the reason the sign-off gave, and a row that an open item covers names it (Open items,
below).

<!-- rows -->
