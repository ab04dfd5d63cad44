# sizes file that sets one size twice
set mw_w_um 0.30
set mw_w_um 0.35
