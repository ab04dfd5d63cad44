* pattern source with a level between the rails
Vrwl3 rwl3 0 pwl(0 0 112n 0 112.25n 0.6 117.5n 0.6 117.75n 0)
.end
