tapcell -distance 10 -tapcell_master lift_tap
