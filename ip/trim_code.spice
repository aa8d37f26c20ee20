* written by make trim (python3 -m measure.trim100 --write) from the trim100 search at tt,
* 27 c, 1.8 v on the nominal netlist
.param trim_code = 8
