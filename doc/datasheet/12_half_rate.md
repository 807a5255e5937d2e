## 8 Gb/s lane

<!-- include doc/half_rate.md -->
