* Breakpoint windows of the long runs

* window after each clock edge, from the start of the clock source's ramp
* Each window starts 2 ns before the earliest event and ends 2 ns after the latest
* one that clock_timing and comparator_decision measure at any corner or crossing,
* the latch edge plus its decision included. comparator_decision reads
* rise_window_end from here, so its decision_window row follows any change.
.param rise_window_start=-1n
.param rise_window_end=15n
.param fall_window_start=-1n
.param fall_window_end=15n

* span that the eight sources of each window reach
.param window_reach=24n
