Phase error left by the counter restart
=======================================

fb first rises N + 1 or N + 2 osc periods after restart falls, depending on the phase of div2, so the first comparison after restart sees 0.7 to 1.9 ns of phase error at 800 MHz. The acquisition gear pulls in 6.4 ps a cycle, which is far too slow for a transistor run. The loop bench's reference now makes one phase step after restart and leads the second fb edge by a set time, so every run starts from a known phase error. The start-up sequencer will have to handle the same error in the product and is not built yet.
