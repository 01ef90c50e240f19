# Device cells for the output driver

source layout/stage_devices.tcl
stage_devices driver 3.8 140 4.19 4.5
quit -noprompt
