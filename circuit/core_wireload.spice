* Estimated wire loads on the core's inner nets, for schematic runs only: the drawn core's extraction
* brings its own. Include after a top-level core instance named Xcore.
* Each is the wiring capacitance of its net in the extraction of layout/core.tcl, rounded down
* (signoff run signoff/core.toml: the sum of each net's C lines; outp 70.31 and outn 70.33 fF,
* lp and ln 14.31, xn 17.24 and xp 17.24).
Cwop xcore.outp 0 70f
Cwon xcore.outn 0 70f
Cwlp xcore.lp 0 14f
Cwln xcore.ln 0 14f
Cwxn xcore.xlat.xn 0 17f
Cwxp xcore.xlat.xp 0 17f
