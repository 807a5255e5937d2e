## Block diagram

The logic (above the line) runs on the word clock wclk and the APB clock pclk, and the transistor
lane (below it) runs on the four 4 GHz clock phases. The far end at the bottom is the channel the
lane was verified into, and it is not part of the IP.

<!-- include README.md#Block diagram -->
