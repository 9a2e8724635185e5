common-mode step through the test load
.include $ROOT/blocks/lvds_tx/benches/test_load.sp

* both conductors driven alike, so the 100 ohm across the receiver carries nothing and the far end is open
vsource source 0 pwl(0 0 1n 0 1.02n 1)
rsource_p source drivep 25
rsource_n source driven 25
xload drivep driven rxp rxn test_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 12n 0 2p
wrdata line_step.txt v(xload.linep) v(rxp)
.endc
.end
