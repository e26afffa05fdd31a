Return-loss measurement with the receiver pad missing
* The receiver pad is left out, so its measure has nothing to read.

* Pads
rload_high pad_high 0 75
rload_low pad_low 0 25

* Far ends
rfar_high pad_high 0 50
rfar_low pad_low 0 50

* Current probes
iprobe_high 0 pad_high dc 0 ac 1
iprobe_low 0 pad_low dc 0 ac 1
