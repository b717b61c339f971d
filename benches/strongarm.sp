* strongarm: comparator input offset under a slow differential ramp (offset_mv by post.py strongarm)
* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/strongarm.spice

* options
.option method=gear reltol=1e-4

* parameters
.param vicm=0.55

* supplies and stimuli
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
Vclk clk0 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
Rclk clk0 clk 100
* differential ramp from -15 mV to +15 mV over 1.5 us, one decision every 10 ns
Vip ip0 0 pwl(0 {vicm-0.0075} 1.5u {vicm+0.0075})
Vin in0 0 pwl(0 {vicm+0.0075} 1.5u {vicm-0.0075})
Rip ip0 inp 1k
Rin in0 inn 1k
* Cint plates on the inputs
Cip inp 0 400f
Cin inn 0 400f

* device under test
Xcmp inp inn clk cmp en vdd vddd 0 strongarm
Cload cmp 0 10f

* measures
.save v(cmp) v(clk) v(inp) v(inn)

.control
set num_threads=1
tran 20p 1.5u
wrdata strongarm.txt v(cmp) v(clk) v(inp) v(inn)
.endc
.end
