.param fit_gain0_db=0.0261302099
.param fit_gain1_db=3.12057038
.param fit_gain2_db=6.04487923
.param fit_gain3_db=9.1016575
.param fit_gain4_db=12.0433395
.param fit_pole_hz=29590257.2
.param fit_a3=-0.055
