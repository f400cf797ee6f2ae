* Transient settings of every whole-circuit conversion deck (convert, supply, aggressor and chop,
* through benches/conversion.spice). Change them here only: an .option line, or .control set
* lines, go beside the .tran line. The run ends 1 us after DONE rises at 132.5 us.
.tran 5n 133.5u
