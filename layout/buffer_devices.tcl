# Device cells for the input buffer

source layout/stage_devices.tcl
stage_devices buffer 5 80 4.6 4.19
quit -noprompt
