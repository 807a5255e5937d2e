## Channel and far end

The lane was verified into the far end of the block diagram, a lumped model of our own. A module
whose bondwires, pads, coupling capacitors or VCSEL differ from it needs its own check.

<!-- include doc/design.md#The far end and the optics -->
