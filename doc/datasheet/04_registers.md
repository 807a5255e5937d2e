## Register map

<!-- include doc/logic.md#Registers -->
