* Time-step marks
* Breakpoints every 0.5 to 1 ns bound the time step while the clock block and
* the comparator switch: at the first reference's rise, which clears the
* comparator, and from 1 to 12 ns after the second reference falls, where the
* comparator clock rises at every corner. A step that carried the whole gate
* chain and the latch's decision failed to converge, and the shorter retries
* never recovered, so runs stopped with a timestep too small (doc/failures.md).
* The source drives only its resistor.
vmarks step_marks 0 pwl(0 0 326n 0 326.5n 0 327n 0 328n 0 329n 0 330n 0
+ 916n 0 917n 0 918n 0 919n 0 920n 0 921n 0 922n 0 923n 0 924n 0 925n 0 926n 0 927n 0 1u 0) r=0
rmarks step_marks 0 1meg
