* ---------------------------------------------------------------------------
* mac.inc  the beryl_mac top cell in a whole-column bench
* ---------------------------------------------------------------------------
* The bench drives every input pin through its own source resistance and
* ties the sixteen write wordlines to one line, wwl.

xmac vdd 0 iref vref range
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ wbl wblb clk rst_n start
+ count7 count6 count5 count4 count3 count2 count1 count0 done overflow beryl_mac
