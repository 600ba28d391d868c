v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 720 100 720 {}
L 4 -100 -20 -100 720 {}
L 4 100 -20 100 720 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=WWL0 dir=in}
L 4 -120 0 -100 0 {}
T {WWL0} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=WWL1 dir=in}
L 4 -120 20 -100 20 {}
T {WWL1} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=WWL2 dir=in}
L 4 -120 40 -100 40 {}
T {WWL2} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=WWL3 dir=in}
L 4 -120 60 -100 60 {}
T {WWL3} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=WWL4 dir=in}
L 4 -120 80 -100 80 {}
T {WWL4} -95 76 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=WWL5 dir=in}
L 4 -120 100 -100 100 {}
T {WWL5} -95 96 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=WWL6 dir=in}
L 4 -120 120 -100 120 {}
T {WWL6} -95 116 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=WWL7 dir=in}
L 4 -120 140 -100 140 {}
T {WWL7} -95 136 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=WWL8 dir=in}
L 4 -120 160 -100 160 {}
T {WWL8} -95 156 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=WWL9 dir=in}
L 4 -120 180 -100 180 {}
T {WWL9} -95 176 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=WWL10 dir=in}
L 4 -120 200 -100 200 {}
T {WWL10} -95 196 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=WWL11 dir=in}
L 4 -120 220 -100 220 {}
T {WWL11} -95 216 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=WWL12 dir=in}
L 4 -120 240 -100 240 {}
T {WWL12} -95 236 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=WWL13 dir=in}
L 4 -120 260 -100 260 {}
T {WWL13} -95 256 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=WWL14 dir=in}
L 4 -120 280 -100 280 {}
T {WWL14} -95 276 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=WWL15 dir=in}
L 4 -120 300 -100 300 {}
T {WWL15} -95 296 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=RWL0 dir=in}
L 4 -120 320 -100 320 {}
T {RWL0} -95 316 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=RWL1 dir=in}
L 4 -120 340 -100 340 {}
T {RWL1} -95 336 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=RWL2 dir=in}
L 4 -120 360 -100 360 {}
T {RWL2} -95 356 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=RWL3 dir=in}
L 4 -120 380 -100 380 {}
T {RWL3} -95 376 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=RWL4 dir=in}
L 4 -120 400 -100 400 {}
T {RWL4} -95 396 0 0 0.2 0.2 {}
B 5 -122.5 417.5 -117.5 422.5 {name=RWL5 dir=in}
L 4 -120 420 -100 420 {}
T {RWL5} -95 416 0 0 0.2 0.2 {}
B 5 -122.5 437.5 -117.5 442.5 {name=RWL6 dir=in}
L 4 -120 440 -100 440 {}
T {RWL6} -95 436 0 0 0.2 0.2 {}
B 5 -122.5 457.5 -117.5 462.5 {name=RWL7 dir=in}
L 4 -120 460 -100 460 {}
T {RWL7} -95 456 0 0 0.2 0.2 {}
B 5 -122.5 477.5 -117.5 482.5 {name=RWL8 dir=in}
L 4 -120 480 -100 480 {}
T {RWL8} -95 476 0 0 0.2 0.2 {}
B 5 -122.5 497.5 -117.5 502.5 {name=RWL9 dir=in}
L 4 -120 500 -100 500 {}
T {RWL9} -95 496 0 0 0.2 0.2 {}
B 5 -122.5 517.5 -117.5 522.5 {name=RWL10 dir=in}
L 4 -120 520 -100 520 {}
T {RWL10} -95 516 0 0 0.2 0.2 {}
B 5 -122.5 537.5 -117.5 542.5 {name=RWL11 dir=in}
L 4 -120 540 -100 540 {}
T {RWL11} -95 536 0 0 0.2 0.2 {}
B 5 -122.5 557.5 -117.5 562.5 {name=RWL12 dir=in}
L 4 -120 560 -100 560 {}
T {RWL12} -95 556 0 0 0.2 0.2 {}
B 5 -122.5 577.5 -117.5 582.5 {name=RWL13 dir=in}
L 4 -120 580 -100 580 {}
T {RWL13} -95 576 0 0 0.2 0.2 {}
B 5 -122.5 597.5 -117.5 602.5 {name=RWL14 dir=in}
L 4 -120 600 -100 600 {}
T {RWL14} -95 596 0 0 0.2 0.2 {}
B 5 -122.5 617.5 -117.5 622.5 {name=RWL15 dir=in}
L 4 -120 620 -100 620 {}
T {RWL15} -95 616 0 0 0.2 0.2 {}
B 5 -122.5 637.5 -117.5 642.5 {name=PRE_b dir=in}
L 4 -120 640 -100 640 {}
T {PRE_b} -95 636 0 0 0.2 0.2 {}
B 5 -122.5 657.5 -117.5 662.5 {name=CLAMP_b dir=in}
L 4 -120 660 -100 660 {}
T {CLAMP_b} -95 656 0 0 0.2 0.2 {}
B 5 -122.5 677.5 -117.5 682.5 {name=SAE dir=in}
L 4 -120 680 -100 680 {}
T {SAE} -95 676 0 0 0.2 0.2 {}
B 5 -122.5 697.5 -117.5 702.5 {name=DATA_b dir=in}
L 4 -120 700 -100 700 {}
T {DATA_b} -95 696 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VREF dir=inout}
L 4 100 0 120 0 {}
T {VREF} 95 -4 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=ONE_b dir=out}
L 4 100 20 120 20 {}
T {ONE_b} 95 16 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ZERO_b dir=out}
L 4 100 40 120 40 {}
T {ZERO_b} 95 36 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VDD dir=inout}
L 4 100 60 120 60 {}
T {VDD} 95 56 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VNEG dir=inout}
L 4 100 80 120 80 {}
T {VNEG} 95 76 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=VSS dir=inout}
L 4 100 100 120 100 {}
T {VSS} 95 96 0 1 0.2 0.2 {}
T {@symname} -40 740 0 0 0.25 0.25 {}
T {@name} 60 -40 0 0 0.2 0.2 {}
