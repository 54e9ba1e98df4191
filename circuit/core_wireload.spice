* Estimated wire loads on the core's inner nets, for schematic runs only: the drawn core's extraction
* brings its own. Include after a top-level core instance named Xcore.
* Each is the wiring capacitance of its net in the extraction of layout/core.tcl, rounded down.
Cwop xcore.outp 0 55f
Cwon xcore.outn 0 55f
Cwlp xcore.lp 0 9f
Cwln xcore.ln 0 9f
Cwxn xcore.xlat.xn 0 11f
Cwxp xcore.xlat.xp 0 11f
