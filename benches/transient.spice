* TRANSIENT SETTINGS
* Shared by every whole-circuit conversion deck through benches/conversion.spice. The run ends
* 1 us after DONE rises at 132.5 us.
* The largest step is 50 ns, and trtol stays at the 1 that ngspice sets for XSPICE devices. A
* looser trtol lets one step cover the comparator's regeneration, and the latch then decides
* either way (design notes, "Wrong comparator decisions with xtrtol = 7").
.tran 5n 133.5u 0 50n
