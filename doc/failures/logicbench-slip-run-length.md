# Forced-slip case ran out of cycles after the longer lock declaration

With eight passes needed for `locked`, the logic bench case forced_slip injected only one of its two slips, because `locked` first rose near cycle 2700 and the case stopped waiting for the second slip at cycle 3000. The same limit of 3000 cycles for lock from reset would also have cut band_step, whose `locked` now rises at about 11.9 us. The case limits for lock from reset, for the slips and for the relock are now 4500 cycles, and the beat cases run 12 check intervals after the pump dies so that eight passes could have been counted.
