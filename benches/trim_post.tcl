# 1.00 V rise time at codes 0 and 63 from the slope over 0.45 to 0.75 V

lappend auto_path [file join [pwd] measure]
package require matramp::measure
namespace import ::matramp::measure::*

set dir $::env(SIGNOFF_DIR)
foreach code {0 63} {
    set wave [read_waveform [file join $dir trim_code$code.txt]]
    puts [format "t_code%d_us = %.6g" $code [slope_duration $wave 0.45 0.75]]
}
