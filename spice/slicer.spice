* ==========================================================================
* slicer.spice   preamplified StrongARM slicer with bench threshold
* ==========================================================================
.subckt slicer inp inn thp thn clk q qb vdd vss
xfr   inp  inn  thp  thn  sn   sp   tn   tp   vdd  vss  slicer_front
xlt   sn   sp   tn   tp   clk  q    qb   vdd  vss        slicer_latch
.ends slicer
