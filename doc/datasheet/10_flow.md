## Logic layout

The logic goes through the kit's stock flow. The flow's results are generated into the table below.

<!-- include doc/flow.md -->
