* one range throughout
vrange range 0 0
