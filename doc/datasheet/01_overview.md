# Gilda datasheet

Gilda is a 16 Gb/s NRZ transmit lane for a wire-bonded VCSEL on the ASAP7 predictive 7 nm kit,
pre-layout, for a supply of 0.665 to 0.735 V and -5 to 95 C. A 32-bit host word at 500 MHz is
serialised and sent by a differential push-pull stage of series-terminated slices, with its own
emphasis coefficient for rising and falling edges. It also runs at 8 Gb/s and has an idle state
that keeps every trained code. The block diagram and the design are in the README and in Design.
