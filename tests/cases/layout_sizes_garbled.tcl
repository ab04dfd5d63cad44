# sizes file with a line that is not a set command
set cell gc2t_85c
set mw_w_um 0.30
mw_l_um = 0.40
