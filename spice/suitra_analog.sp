* ------------------------------------------------------------------------
* suitra_analog.sp  Analog top: DCO, counter, detector and buffer
* ------------------------------------------------------------------------
.include dco.sp

.subckt suitra_analog vdd vss en ref out_en rsel1 rsel0
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm
+ trim3 trim2 trim1 trim0 n4 n3 n2 n1 n0 restart
+ bb tap8 fb osc clk_out vctl

* oscillator, dividers to tap8 and frequency-locked loop
xdco vdd vss en rsel1 rsel0 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dsm
+ trim3 trim2 trim1 trim0 osc div2 div2b tap8 vctl dco

* feedback divider
xcounter vdd vss osc div2 div2b n4 n3 n2 n1 n0 restart fb counter

* detector and output
xpfd    vdd vss ref fb bb            bbpfd
xoutbuf vdd vss osc out_en clk_out   outbuf

* wire estimates between blocks
xwdiv2  div2  vss cparasitic c=3f    $ div2 to counter, about 30 um
xwdiv2b div2b vss cparasitic c=3f
xwfb    fb    vss cparasitic c=8f    $ counter to detector, about 80 um
xwbb    bb    vss cparasitic c=10f   $ detector to logic, about 100 um
xwosc   osc   vss cparasitic c=6f    $ ring to output buffer, about 60 um

.ends suitra_analog
