[best]
sigma_t_ps = 60.0
crossings = 3588
