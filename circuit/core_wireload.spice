* Estimated wire loads on the core's inner nets, for schematic runs only: the drawn core's extraction
* brings its own. Include after a top-level core instance named Xcore.
Cwop xcore.outp 0 3f
Cwon xcore.outn 0 3f
Cwlp xcore.lp 0 2f
Cwln xcore.ln 0 2f
