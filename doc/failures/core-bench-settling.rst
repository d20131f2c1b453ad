Core bench: slow settling at the slow corner and an unsettled window at the fast corner
=======================================================================================

The core bench reads each code at two tap8 rates, and every read waits for the error current to settle before its window of four tap8 periods. At the typical and fast corners a code change settles to 2e-5 of the frequency in 50 to 90 ns and a supply step in 120 to 170 ns. At the slow corner the error current rings at about 9 MHz (a period of 11 to 12 tap8 periods) and falls by about a third each half cycle, so a code change needs about 220 ns and a supply step up to 420 ns. The slow corner's reads are therefore held about three times longer, which makes its run about twice the cost of the typical corner's 3.8 us. The ringing is in the core and its bias, since err_n is held by a source, but which loop rings has not been shown.

The slow corner's first run with these read times (commit c85f086, 7.2 us, 1566 CPU-s) failed its settle check at 16 LSB below the 800 MHz code, the first code after power-on: 230 ns after the change the current still swung by 14 nA, and the window's halves differed by 8.8e-5 of the frequency against 6e-5. The code change after power-on disturbed the current by 2.5 uA, ten times the disturbance of the later code changes, because the power-on segment ends with the bias still settling. Every other window of that run settled. The slow corner's code changes now wait 320 ns, which has not been run yet.

At the fast corner (commit c85f086, 100 ps step) the window of fine 128 on the low-rate side failed its settle check: its halves differed by 2.3e-4 of the frequency against 6e-5. The error current had settled within 6 nA four periods after the code change and then moved by about 30 nA either way with a period of about six tap8 periods, without decaying, while every other window of the run settled within 3e-6. The same window drifted by 1.7e-4 in an earlier run with shorter reads, so it is repeatable. Mismatch sample 4 at tt failed the same way after its +5% supply step: the current settled within 30 nA about 120 ns after the step and then moved by up to 40 nA either way without decaying, so its window's halves differed by 3.1e-4 against 2e-5. The 20 ps reference run at tt failed at the same window with halves 5.3e-5 apart. The cause is not found, and no figure comes from those runs.

On the quiet core the bench voids at every corner and sample that has finished. The sign-off run of commit 8a0ea35 (20 ps step, schematic) failed its settle check at tt on the low-rate read of fine 128 (halves 9.7e-5 of the frequency against 6e-5), in mismatch samples 1 to 5 on plus16 or fine 128 (9.2e-5 to 1.1e-4), and at the fast corner on the 800 MHz code's first read after power-on (3.3e-4 against 2e-5). In every case the failing window is the first read after a code change or after power-on, and the second read of the same code settled to a few 1e-5. The quiet core added a 20 pF capacitor C_R on R_u's node in each unit, which with R_u's 4.27 kohm is a time constant of about 85 ns in M2's branch, so the error current now settles for several hundred nanoseconds after a code moves the regulators' gate, where the bench's reads at tt and fast wait 80 ns. The read times must be measured again on the quiet core. A run at tt and fast with reads of 250 ns after a code change, 300 ns after a change of side and 400 ns after a supply step was started to measure them (section 6.4 of the datasheet gives its outcome where it finished).

That run at the fast corner (3314 CPU-s of transient) failed again on the 800 MHz code's first read, now 700 ns after power-on, with halves 1.8e-4 of the frequency apart against 2e-5, half the 3.3e-4 of the sign-off run. The fast corner's power-on therefore needs more than 700 ns on the quiet core. The run at tt had not finished when this note was written.

The causes were then measured on the sign-off run's waveforms and on development decks. After a code change the error current decays with a time constant of about 22 ns at tt, which is the mirror's gate node: 8 pF on err_p and about 12 pF of gate in the 1200 um and 900 um devices, driven by the degenerated diode's 0.8 mS. A carry such as 127 to 128 switches eight fine bits at once and disturbs the current by about 0.8 uA in the first period, seven times a one-LSB change, so it needs about 140 ns to come within 1 nA. A supply step leaves a tail of about 40 ns after its first ring. The fast corner's power-on was not slow settling but two leaks that drifted for microseconds at 125 C: an idle M2 on its floating C_R (failure note on the idle M2's leak), and the plates of off coarse cells charging through their switches once these were widened (failure note on the coarse cells' settling). Both are mended in the core.

The reads now wait 650 ns after power-on, 140 ns after a code change, 180 ns after a change of side and 400 ns after a supply step at tt and fast, and 750, 200, 260 and 420 ns at slow. These were chosen from the halves that a four-period window would have had at each point of the sign-off run of commit 8a0ea35, each held to half its allowance, and from the development decks on the mended core. The runs are 5.3, 4.6 and 6.3 us long at tt, fast and slow.

With these reads and the mended core, every window of the runs of commit 6ee431a at tt, slow and fast and in the five mismatch samples at tt settled within its allowance (signoff sim, schematic).

The table gives those read times and the settling that a window needed to hold its halves to half their allowance, read from every point of the sign-off run of commit 8a0ea35. A change of side takes 1.5 times its time for the 400 MHz code.

.. list-table::
   :header-rows: 1

   * - Settling before a window (ns)
     - tt, fast
     - slow
     - Needed at tt (slow)
   * - power-on
     - 650
     - 750
     - 440 (570)
   * - code change on one side
     - 140
     - 200
     - 40 to 100, about 140 for a carry (60 to 170)
   * - change of side
     - 180
     - 260
     - 70 to 165 (60 to 210)
   * - supply step
     - 400
     - 420
     - 150 to 310 (175 to 330)
