* test include
.param ctrl_standby_uw = 19.5
.param ctrl_library_v  = 1.95
