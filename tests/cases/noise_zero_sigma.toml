[worst]
sigma_t_ps = 0.0
crossings = 3588
