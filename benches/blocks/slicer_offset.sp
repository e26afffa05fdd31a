Slicer input-referred offset with mismatch
.param MC_MM_SWITCH=1
.include spice/slicer.spice

* Common mode and source
* The source is stiffer than the preamp, so that the 40 mV presets have settled to 0.1 mV by
* the test edges.
.param cm=0.35
.param rsource=1k
.param csource=20f

* Supply and clock, rising edges at 0.5, 1.5, 2.5 and 3.5 ns
vdd vdd 0 {vdd}
vclock clock 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)

* Preset pattern of +40 mV, test, -40 mV, test, split over both inputs
* q is read before the third and after the fourth edge, so each test starts once from a
* high and once from a low decision. Steps come 0.25 ns after an edge, which leaves more than
* five time constants of the source before the next one.
vcenter center 0 {cm}
vpreset_p preset_p center pwl(0 20m 0.75n 20m 0.77n 0 1.75n 0 1.77n -20m 2.75n -20m 2.77n 0)
vpreset_n preset_n center pwl(0 -20m 0.75n -20m 0.77n 0 1.75n 0 1.77n 20m 2.75n 20m 2.77n 0)

* Ten slicers
* Every instance draws its own mismatch, and the header's seed fixes the whole set.
.subckt sample drive_p drive_n clock q vdd
rsource_p drive_p inp {rsource}
rsource_n drive_n inn {rsource}
csource_p inp 0 {csource}
csource_n inn 0 {csource}
rclock clock clk 100
xslicer inp inn clk q qb vdd 0 slicer
cflop q 0 10f
.ends sample
vtest_p0 drive_p0 preset_p dc 0
vtest_n0 drive_n0 preset_n dc 0
x0 drive_p0 drive_n0 clock q0 vdd sample
vtest_p1 drive_p1 preset_p dc 0
vtest_n1 drive_n1 preset_n dc 0
x1 drive_p1 drive_n1 clock q1 vdd sample
vtest_p2 drive_p2 preset_p dc 0
vtest_n2 drive_n2 preset_n dc 0
x2 drive_p2 drive_n2 clock q2 vdd sample
vtest_p3 drive_p3 preset_p dc 0
vtest_n3 drive_n3 preset_n dc 0
x3 drive_p3 drive_n3 clock q3 vdd sample
vtest_p4 drive_p4 preset_p dc 0
vtest_n4 drive_n4 preset_n dc 0
x4 drive_p4 drive_n4 clock q4 vdd sample
vtest_p5 drive_p5 preset_p dc 0
vtest_n5 drive_n5 preset_n dc 0
x5 drive_p5 drive_n5 clock q5 vdd sample
vtest_p6 drive_p6 preset_p dc 0
vtest_n6 drive_n6 preset_n dc 0
x6 drive_p6 drive_n6 clock q6 vdd sample
vtest_p7 drive_p7 preset_p dc 0
vtest_n7 drive_n7 preset_n dc 0
x7 drive_p7 drive_n7 clock q7 vdd sample
vtest_p8 drive_p8 preset_p dc 0
vtest_n8 drive_n8 preset_n dc 0
x8 drive_p8 drive_n8 clock q8 vdd sample
vtest_p9 drive_p9 preset_p dc 0
vtest_n9 drive_n9 preset_n dc 0
x9 drive_p9 drive_n9 clock q9 vdd sample

.control
set num_threads=1
let count = 10
let range = 0.03
let low_high = vector(count) * 0 - range
let high_high = vector(count) * 0 + range
let low_low = vector(count) * 0 - range
let high_low = vector(count) * 0 + range
let test = vector(count) * 0

* Bisect both thresholds of every sample
* Even steps test the middle of the threshold seen after a high decision, odd steps the one
* after a low decision. Each run narrows both intervals wherever the test value falls inside.
let step = 0
while step < 16
  let k = 0
  while k < count
    if step % 2 = 0
      let test[k] = (low_high[k] + high_high[k]) / 2
    else
      let test[k] = (low_low[k] + high_low[k]) / 2
    end
    let half_p = test[k] / 2
    let half_n = -test[k] / 2
    alter vtest_p$&k dc = $&half_p
    alter vtest_n$&k dc = $&half_n
    let k = k + 1
  end
  tran 2p 4.5n
  let half = v(vdd)[0] / 2
  let k = 0
  while k < count
    meas tran after_high find v(q$&k) at=2.4n
    meas tran after_low find v(q$&k) at=4.4n
    let value = test[k]
    if (value > low_high[k]) & (value < high_high[k])
      if after_high > half
        let high_high[k] = value
      else
        let low_high[k] = value
      end
    end
    if (value > low_low[k]) & (value < high_low[k])
      if after_low > half
        let high_low[k] = value
      else
        let low_low[k] = value
      end
    end
    let k = k + 1
  end
  let width = max(vecmax(high_high - low_high), vecmax(high_low - low_low)) * 1000
  echo bisection step $&step widest interval $&width mV
  destroy all
  let step = step + 1
end

* Report every sample, then mean and sigma
let threshold_high = (low_high + high_high) / 2 * 1000
let threshold_low = (low_low + high_low) / 2 * 1000
let offsets = (threshold_high + threshold_low) / 2
let hysteresis = threshold_low - threshold_high
let clipped = 0
let k = 0
while k < count
  let offset = offsets[k]
  let band = hysteresis[k]
  echo sample $&k offset $&offset mV hysteresis $&band mV
  if abs(offset) > range * 1000 - 1
    echo sample $&k lies at the edge of the bisection range
    let clipped = clipped + 1
  end
  let k = k + 1
end
let average = mean(offsets)
let sigma = sqrt(mean((offsets - average) * (offsets - average)) * count / (count - 1))
let widest = vecmax(abs(hysteresis))
echo offset mean $&average mV and sigma $&sigma mV over $&count samples
echo largest hysteresis $&widest mV and $&clipped samples at the range edge
.endc
.end
