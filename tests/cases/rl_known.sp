Return-loss measurement on known loads, high state the better
* Each pad has the far end's 50 ohm and a current probe, as in the return-loss deck.

* Pads
rload_high pad_high 0 75 $ 13.98 dB
rload_low pad_low 0 25 $ 9.54 dB
rload_rx pad_rx 0 50 $ matched, so the shunt capacitor sets the return loss
cload_rx pad_rx 0 1p $ 16.18 dB at 1 GHz, worst at the top of the sweep

* Far ends
rfar_high pad_high 0 50
rfar_low pad_low 0 50
rfar_rx pad_rx 0 50

* Current probes
iprobe_high 0 pad_high dc 0 ac 1
iprobe_low 0 pad_low dc 0 ac 1
iprobe_rx 0 pad_rx dc 0 ac 1
