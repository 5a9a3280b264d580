# LSUP grid for the reader's tests
topology = "LSUP"

[searched]
in_n_w = {from = 1.8, to = 2.2, step = 0.1}
load_p_w = [0.3, 0.4]

[fixed]
load_p_l = 0.45
out_n_w = 0.8
out_p_w = 1.6
out_nf = 1
inv_n_w = 0.5
inv_p_w = 0.8
