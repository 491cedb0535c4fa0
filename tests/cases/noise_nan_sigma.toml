[worst]
sigma_t_ps = nan
crossings = 3588
