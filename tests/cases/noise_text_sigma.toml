[worst]
sigma_t_ps = "60 ps"
crossings = 3588
