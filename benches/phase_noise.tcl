foreach name {PDK PDK_ROOT SPICE_USERINIT_DIR OMP_NUM_THREADS TMPDIR HOME} { puts "$name=$env($name)" }
catch {exec ls -la $env(SPICE_USERINIT_DIR)} m; puts $m
catch {exec cat $env(SPICE_USERINIT_DIR)/.spiceinit} m; puts $m
catch {exec cat $env(SPICE_USERINIT_DIR)/spinit} m; puts $m
exit 1
