Acquisition gear stepped down during a swing
============================================

With the behavioural oscillator of the logic tests (FLL lag of 40 ns, fine search left 6 to 40 LSB of error), the acquisition gears stepped down on time while the loop was still swinging with bb runs of 40 to 250 cycles. The boxcar mean was then taken on a slope of the swing, and the next gear, whose swings settle about 8 times slower, took 10 to 40 us to pull the phase in, so lock came after the 60 us timeout. A gear now ends only after at least four bb reversals and a whole gear length with no run beyond the in-lock limit, and is repeated otherwise. The first gear was lowered from 5 to 4, because gear 5 holds runs of about 40 in its own limit cycle at a latency of three cycles. Four start-ups with two trim steps now enable clk_out within 50.3 to 54.1 us (test ``search_steps``).
