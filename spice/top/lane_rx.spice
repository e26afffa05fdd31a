* Data lane receiver
* The supply port is not named vdd because ngspice substitutes a parameter for a node of that name on
* instance lines of more than about 96 nodes, and the deskew line has 132.
.subckt lane_rx pad vmid vref vref_hi vref_lo cal swap refsel trim6 trim5 trim4 trim3 trim2 trim1
+ trim0 fclk en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37
+ en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56
+ en57 en58 en59 en60 en61 en62 en63 en64 en65 en66 en67 en68 en69 en70 en71 en72 en73 en74 en75
+ en76 en77 en78 en79 en80 en81 en82 en83 en84 en85 en86 en87 en88 en89 en90 en91 en92 en93 en94
+ en95 en96 en97 en98 en99 en100 en101 en102 en103 en104 en105 en106 en107 en108 en109 en110 en111
+ en112 en113 en114 en115 en116 en117 en118 en119 en120 en121 en122 en123 en124 en125 en126 rst lclk
+ q0e q1e q2e q3e q0o q1o q2o q3o vdd_rx vss

* Pad and front end
xesd pad vdd_rx vss pad_esd
xterm pad vss term50
xinput pad vmid vref vref_hi vref_lo cal swap refsel inp inn vdd_rx vss rx_input
xpreamp inp inn trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd_rx vss preamp
xslicer_even outp outn sclk qe qe_b vdd_rx vss slicer
xslicer_odd outp outn sclk_b qo qo_b vdd_rx vss slicer

* Slicer clock and words
xdeskew fclk en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37
+ en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56
+ en57 en58 en59 en60 en61 en62 en63 en64 en65 en66 en67 en68 en69 en70 en71 en72 en73 en74 en75
+ en76 en77 en78 en79 en80 en81 en82 en83 en84 en85 en86 en87 en88 en89 en90 en91 en92 en93 en94
+ en95 en96 en97 en98 en99 en100 en101 en102 en103 en104 en105 en106 en107 en108 en109 en110 en111
+ en112 en113 en114 en115 en116 en117 en118 en119 en120 en121 en122 en123 en124 en125 en126 sclk
+ sclk_b vdd_rx vss deskew_line
xdiv sclk rst lclk vdd_rx vss div4
xdeser_even qe sclk lclk q0e q1e q2e q3e vdd_rx vss deser4
xdeser_odd qo sclk_b lclk q0o q1o q2o q3o vdd_rx vss deser4

* Wire loads
cpad pad vss {c_pad_metal}
cinp inp vss {c_rx_input}
cinn inn vss {c_rx_input}
coutp outp vss {c_preamp_out}
coutn outn vss {c_preamp_out}
csclk sclk vss {c_slicer_clock}
csclk_b sclk_b vss {c_slicer_clock}
cqe qe vss {c_slicer_out}
cqo qo vss {c_slicer_out}
clclk lclk vss {c_lclk}
.ends lane_rx
