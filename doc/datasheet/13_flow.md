## Logic layout

<!-- include doc/flow.md#opening -->

### Clocks and constraints

<!-- include doc/flow.md#Clocks and constraints -->

### Results

<!-- include doc/flow.md#The flow bench -->
