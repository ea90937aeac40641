# I against Q of one mismatch sample
lappend auto_path [pwd]
package require huskel_measure 1.0

set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) quadrature.dat]]
set t [measure::column $data time]
set i [lmap p [measure::column $data v(i_p)] n [measure::column $data v(i_n)] {expr {$p - $n}}]
set q [lmap p [measure::column $data v(q_p)] n [measure::column $data v(q_n)] {expr {$p - $n}}]
set phase [measure::quadrature_deg $t $i $q 8e-9 [lindex $t end] 0.05]
# Q lags I by 90 degrees; crossed outputs read 180 degrees off
measure::report quadrature_error_deg [expr {abs($phase - 90)}]
