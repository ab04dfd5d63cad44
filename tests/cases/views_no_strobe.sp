* pattern sources with no strobe in the .control block
Vd0 d0 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Vd1 d1 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vd2 d2 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Vd3 d3 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Vd4 d4 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
Vd5 d5 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
Vd6 d6 0 pwl(0 {vdd} 70n {vdd} 70.1n 0)
Vd7 d7 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
Vwwl0 wwl0 0 pwl(0 {vdd} 2n {vdd} 2.25n {vwwl} 6n {vwwl} 7.25n {vdd})
Vwwl1 wwl1 0 pwl(0 {vdd} 12n {vdd} 12.25n {vwwl} 16n {vwwl} 17.25n {vdd})
Vwwl2 wwl2 0 pwl(0 {vdd} 22n {vdd} 22.25n {vwwl} 26n {vwwl} 27.25n {vdd})
Vwwl3 wwl3 0 pwl(0 {vdd} 32n {vdd} 32.25n {vwwl} 36n {vwwl} 37.25n {vdd})
Vwwl4 wwl4 0 pwl(0 {vdd} 42n {vdd} 42.25n {vwwl} 46n {vwwl} 47.25n {vdd})
Vwwl5 wwl5 0 pwl(0 {vdd} 52n {vdd} 52.25n {vwwl} 56n {vwwl} 57.25n {vdd})
Vwwl6 wwl6 0 pwl(0 {vdd} 62n {vdd} 62.25n {vwwl} 66n {vwwl} 67.25n {vdd})
Vwwl7 wwl7 0 pwl(0 {vdd} 72n {vdd} 72.25n {vwwl} 76n {vwwl} 77.25n {vdd})
Vrwl0 rwl0 0 pwl(0 0 82n 0 82.25n {vdd} 87.5n {vdd} 87.75n 0)
Vrwl1 rwl1 0 pwl(0 0 92n 0 92.25n {vdd} 97.5n {vdd} 97.75n 0)
Vrwl2 rwl2 0 pwl(0 0 102n 0 102.25n {vdd} 107.5n {vdd} 107.75n 0)
Vrwl3 rwl3 0 pwl(0 0 112n 0 112.25n {vdd} 117.5n {vdd} 117.75n 0)
Vrwl4 rwl4 0 pwl(0 0 122n 0 122.25n {vdd} 127.5n {vdd} 127.75n 0)
Vrwl5 rwl5 0 pwl(0 0 132n 0 132.25n {vdd} 137.5n {vdd} 137.75n 0)
Vrwl6 rwl6 0 pwl(0 0 142n 0 142.25n {vdd} 147.5n {vdd} 147.75n 0)
Vrwl7 rwl7 0 pwl(0 0 152n 0 152.25n {vdd} 157.5n {vdd} 157.75n 0)
.param vwwl=-1.2
.control
tran 10p 160n
.endc
.end
