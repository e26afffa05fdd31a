# Training time at ff

With the deskew check taking 128 bits a code, the link model trained the slice in 19.8 us at ff against the specification's 20 us, while tt took 11.8 us and ss 13.7 us. The cause is the step. At ff a code moves the clock by about 7.6 ps, so one UI is about 68 codes, and the sweep steps by single codes across the part of each run where the next fail band may begin. That part is a third of a UI, so ff spends about twice as many measurements as tt there.

The fix halves the check window in `rx_lane` to 64 bits (8 chunks). A sampling point inside a fail band misses many of its transitions, so 64 bits still fail it. On the characterised parameters the model now trains in 13.9 us at tt, 12.2 us at ss and 17.6 us at ff. At tt the shorter window lengthens training by 2 us, because the sweep then sees a narrower fail band and walks more single codes before it closes a run. The round-trip bench's flipped bits were moved inside the shorter window.
