# Deskew sweep at a moved threshold

The model's eye at the receiver pad is 0.98 UI wide at ss, so the fail band between two eyes is about 11 ps, while one deskew code there is about 20 ps. Half the lanes never saw a failing code. On the parameters that CI at commit 82df745 characterised, the `normal` scenario at ss left 7 of 18 lanes with NO_COMPLETE_RUN and a run from code 0 to 57, which is 2.3 UI of passing codes, and the `skew` scenario failed 6 checks at ss and 3 at ff (bench `model`, row `model_skew_centre`). At ff two lanes had no failing point at all without noise, because at their threshold the data crossings hardly spread. Single steps and probes below a run from code 0 cannot find a band narrower than a step.

The deskew training now runs with every trimmed lane's threshold moved by 24 trim codes, about 24 mV at the preamp input (register SWEEP). At that threshold the eye is narrower and the band between eyes spans several codes, and the trimmed codes return when training ends. On the same parameters, run by hand with `build/model/purlin_model`, the `skew` scenario passes at tt, ss and ff with every lane on a complete run, and `normal` trains in 10.5, 8.7 and 16.8 us at tt, ss and ff with no errors. Every scenario of the logic bench passes at tt, and `drift` passes in both directions between the two ends of temperature and supply. The model judges a lane's chosen code against the lowest complete run at the threshold that the training used.
