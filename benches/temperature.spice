* simulated temperature and the corner's corner_temp, printed by every bench
* for the check against the temperature its resistors were restored for
Bsim_temp sim_temp 0 v=temper
Bcorner_temp corner_temp 0 v={corner_temp}
