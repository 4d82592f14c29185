sumtrim second OTA loop stability
.param vcmi=0.3
.param ci=0.5p cs_ph2=0.4375p cin_fixed=30f cout_wire=50f cnext_ph1=6.4f
.include benches/stb_loop.inc

* device under test
xdut inp inm outp outm cmo cmi vbp vcm rst rstb ph1 ph1b ph2 ph2b vdd 0 sumtrim_ota2
.end
