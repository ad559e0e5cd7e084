bench that reports a failure

.param vdd=3.3
xdut p 0 segment
itest 0 p dc 100n

.control
op
echo "Error: VB is below 0.3 V, so the bias never started"
.endc

.end
