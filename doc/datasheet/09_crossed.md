## Crossed corners

<!-- include doc/crossed.md -->
