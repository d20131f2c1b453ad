Loop latency above three reference cycles
=========================================

With bb sampled on the falling and then the rising ref edge, and the filter and FIFO write on the following falling edge, the bb sample reached the core 3.01 reference cycles later at N = 8 with tap8 0.7% below the reference rate. The two-stage crossing into tap8 takes up to two tap8 periods, which is two reference cycles at N = 8 and leaves only one cycle for the ref side. The filter now takes the falling-edge sample on the next rising edge and writes the FIFO there, which gives at most 2.51 cycles at N = 8 and 1.50 cycles at N = 16 (test ``latency``).

This design has been replaced. The filter now takes bb on the falling reference edge that samples it, as the architecture requires, and the arithmetic has the half cycle before that edge. The latency is measured over the whole path with the FLL in the model, from the bb sample to 63% of the settled frequency step. It is 2.62 reference cycles at N = 16 on the typical corner and 4.40 at N = 8 on the slow corner (logic bench cases ``latency_tt_n16`` and ``latency_slow_n8``), and the Icarus test ``latency`` gives 1.50 to 2.51 cycles at N = 8 up to the core code.
