[worst]
crossings = 3588
corner = "ss"
