## 8 Gb/s lane

The 8 Gb/s mode sends each bit twice. Its transistor run and the ends of its sampling window are
generated into the table below.

<!-- include doc/half_rate.md -->
