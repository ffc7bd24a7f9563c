# Enable net read as the EN pin

The first power-down netlist named the buffered enable en and its complement enb, beside the pin EN. The netlist check stopped at the start-up's port list with "port en is listed twice".

Cause: SPICE ignores case, so en and EN are one net. In the start-up the clash shows as a repeated port, but in the top cell, where EN is a port and en an inner net, it would have passed silently and closed the two buffer inverters into a latch on the pin. An open EN would then keep whatever state the supply ramp left, and a driven EN would fight the second inverter.

Fix: the buffer's outputs are enable (high to run) and enable_b (low to run) in every cell, and the benches name their own nets en and en_pin only outside the reference.
