# Register keep attributes

# Keep each enable in its own register, because every one drives its own switch driver
yosys proc
yosys setattr -set keep 1 {t:$dff} {t:$dffe} {t:$adff} {t:$adffe} {t:$aldff} {t:$aldffe}
