Worst-margin pick of bench/monitor_loop.sp, given two margins

Rdummy a 0 1

.control
op
let pmopen = @OPEN@
let ugfopen = 1
let pmhold = @HOLD@
let ugfhold = 2
@PICK@
.endc
.end
