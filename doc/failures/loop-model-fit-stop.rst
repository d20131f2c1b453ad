Loop run stopped by the model's fit
===================================

The loop bench ran after the model bench in one script and took its preset code, its oscillator fit and its FLL lag from the model's parameter file. At the typical corner the model's fit refused the FLL step (a worst misfit of 3.45% of the step against its 3% bound), the script stopped there, and no lock or transistor figure was measured. The loop bench now measures what it needs on transistors itself. Its preset run holds the DCO at the preset code with the dsm bit low and then high, launched on a falling tap8 edge as the code register launches it. The two windows give the two-code gain and the fraction for 800 MHz, and the edges either side of the step give the step lag, the delay of a first-order response that loses the same phase. The settling run takes its period, gain and lag from that run. The parameter file only chooses the first preset code and drives the model's comparison, so the model's fit bound gates the model's rows alone.
