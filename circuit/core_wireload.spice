* Estimated wire loads on the core's inner nets, for schematic runs only: the drawn core's extraction
* brings its own. Include after a top-level core instance named Xcore.
* Each is the wiring capacitance of its net in the extraction of layout/core.tcl, rounded down
* (signoff run signoff/core.toml: the sum of each net's C lines; outp 72.10 and outn 72.12 fF,
* lp and ln 14.20, xn and xp 17.16, g8 11.73 and g9 11.63, q 14.46 and qb 12.76).
Cwop xcore.outp 0 72f
Cwon xcore.outn 0 72f
Cwlp xcore.lp 0 14f
Cwln xcore.ln 0 14f
Cwxn xcore.xlat.xn 0 17f
Cwxp xcore.xlat.xp 0 17f
Cwg8 xcore.xlat.g8 0 11f
Cwg9 xcore.xlat.g9 0 11f
Cwq xcore.xlat.q 0 14f
Cwqb xcore.xlat.qb 0 12f
