* The cells of bench noiseparams
