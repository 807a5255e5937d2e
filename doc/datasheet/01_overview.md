# Gilda datasheet

Gilda is a transmit lane for a short-reach multimode optical engine on the ASAP7 predictive 7 nm
kit. It takes a 32-bit host word at 500 MHz and drives a wire-bonded VCSEL at 16 Gb/s NRZ from a
differential push-pull stage of series-terminated inverter slices. Rising and falling edges each get
their own emphasis coefficient, and a switched-load delay line sets the width of the emphasis
pulse. The lane also runs at 8 Gb/s, calibrates the impedance of both sides against a precision
resistor on the board, and has an idle state that keeps every trained code.

The lane is pre-layout. Its analog blocks are transistor netlists in SPICE, verified on the
schematic with an estimated wire load on every local net, and its logic is synthesisable
SystemVerilog that has been placed and routed with the kit's stock flow. A real-number model of the
whole lane, fitted from the transistors at each corner, trains the emphasis codes and estimates the
error rate. Each figure below says whether it comes from the schematic, the model or the routed
logic, and which run made it.

The lane is specified for a supply of 0.665 to 0.735 V and a temperature of -5 to 95 C. It is
verified at the three corners below, and once at four crossed corners (Crossed corners, below).

<!-- corners -->
