Acquisition gears stepped down during a swing
=============================================

With the behavioural oscillator of the logic tests (FLL lag of 40 ns, 6 to 40 LSB left by the fine search), the acquisition gears stepped down on time while the loop was still swinging with bb runs of 40 to 250 cycles. The boxcar mean was then taken on a slope of the swing, and the next gear took 10 to 40 us to pull the phase in, so lock came after the 60 us timeout. Gears with K_I x 4^g made it worse, because at a latency of 3 to 5 cycles the higher gears swing on their own (gear 5 holds runs of about 40). A gear now ends only after at least four bb reversals and a whole attempt with no run beyond the in-lock limit, and is repeated otherwise. Gear g now multiplies K_I by 2^floor(1.5 g), which is less aggressive in the higher gears, and the boxcar window now starts afresh with every attempt so that 16-cycle gears average exactly 16 values. Five start-ups with two trim steps now enable clk_out within 50.9 to 54.1 us (test ``search_steps``).
