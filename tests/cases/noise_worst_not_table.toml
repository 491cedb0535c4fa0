worst = 60.0
