## Wire load

The table below gives every margin with the wire load on each local net doubled, beside the
standard load. It is generated from the doubled-wire study.

<!-- include doc/wire_load.md -->
