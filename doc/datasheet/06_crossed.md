## Crossed corners

The lane and its blocks also ran at crossed corners outside CI. The table below is generated.

<!-- include doc/crossed.md -->
