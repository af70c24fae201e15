* ---------------------------------------------------------------------------
* sipm.inc    SiPM fast terminal as seen by the front end
* ---------------------------------------------------------------------------
* A 3 mm SiPM fast terminal near 3 V overvoltage. One photoelectron is a
* current of 100 uA peak (0.11 pC) that rises in 0.3 ns and decays with
* 1 ns, sunk from the terminal. It acts behind the terminal capacitance
* (40 pF) and the series resistance of the terminal and its bond (10 Ohm).
* amp is in photoelectrons and applies to every hit. start places the
* first hit, and start2 to start13 place further hits on the same SiPM.

.subckt sipm term params: amp=1 start=5n start2=1 start3=1 start4=1
+ start5=1 start6=1 start7=1 start8=1 start9=1 start10=1 start11=1 start12=1 start13=1

* pulse shape
.param peak  = {amp*100u}
.param rise  = 0.1n
.param edge  = 0.3n
.param decay = 1n

* terminal
Cterminal  cell  0     40p
Rseries    cell  term  10

* hits
Ihit1  cell  0  exp(0 {peak} {start}  {rise} {start+edge}  {decay})
Ihit2  cell  0  exp(0 {peak} {start2} {rise} {start2+edge} {decay})
Ihit3  cell  0  exp(0 {peak} {start3} {rise} {start3+edge} {decay})
Ihit4  cell  0  exp(0 {peak} {start4} {rise} {start4+edge} {decay})
Ihit5  cell  0  exp(0 {peak} {start5} {rise} {start5+edge} {decay})
Ihit6  cell  0  exp(0 {peak} {start6} {rise} {start6+edge} {decay})
Ihit7  cell  0  exp(0 {peak} {start7} {rise} {start7+edge} {decay})
Ihit8  cell  0  exp(0 {peak} {start8} {rise} {start8+edge} {decay})
Ihit9  cell  0  exp(0 {peak} {start9} {rise} {start9+edge} {decay})
Ihit10 cell  0  exp(0 {peak} {start10} {rise} {start10+edge} {decay})
Ihit11 cell  0  exp(0 {peak} {start11} {rise} {start11+edge} {decay})
Ihit12 cell  0  exp(0 {peak} {start12} {rise} {start12+edge} {decay})
Ihit13 cell  0  exp(0 {peak} {start13} {rise} {start13+edge} {decay})
.ends sipm
