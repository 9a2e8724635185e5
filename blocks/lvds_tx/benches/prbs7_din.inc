* PRBS7 (x^7 + x^6 + 1, seed 1111111) on din: 16 bits of lead-in, then the 127-bit pattern
* written by python3 -m glaprim.checks.prbs; edit the generator, never this file
* bits 10010101011111110000001000001100001010001111001000101100111010100111110100001110001001001101101011011110110001101001011101110011001010101111111
vdin din 0 pwl(0 {din_high}
+ {1/bitrate - din_edge/2} {din_high}
+ {1/bitrate + din_edge/2} 0
+ {3/bitrate - din_edge/2} 0
+ {3/bitrate + din_edge/2} {din_high}
+ {4/bitrate - din_edge/2} {din_high}
+ {4/bitrate + din_edge/2} 0
+ {5/bitrate - din_edge/2} 0
+ {5/bitrate + din_edge/2} {din_high}
+ {6/bitrate - din_edge/2} {din_high}
+ {6/bitrate + din_edge/2} 0
+ {7/bitrate - din_edge/2} 0
+ {7/bitrate + din_edge/2} {din_high}
+ {8/bitrate - din_edge/2} {din_high}
+ {8/bitrate + din_edge/2} 0
+ {9/bitrate - din_edge/2} 0
+ {9/bitrate + din_edge/2} {din_high}
+ {16/bitrate - din_edge/2} {din_high}
+ {16/bitrate + din_edge/2} 0
+ {22/bitrate - din_edge/2} 0
+ {22/bitrate + din_edge/2} {din_high}
+ {23/bitrate - din_edge/2} {din_high}
+ {23/bitrate + din_edge/2} 0
+ {28/bitrate - din_edge/2} 0
+ {28/bitrate + din_edge/2} {din_high}
+ {30/bitrate - din_edge/2} {din_high}
+ {30/bitrate + din_edge/2} 0
+ {34/bitrate - din_edge/2} 0
+ {34/bitrate + din_edge/2} {din_high}
+ {35/bitrate - din_edge/2} {din_high}
+ {35/bitrate + din_edge/2} 0
+ {36/bitrate - din_edge/2} 0
+ {36/bitrate + din_edge/2} {din_high}
+ {37/bitrate - din_edge/2} {din_high}
+ {37/bitrate + din_edge/2} 0
+ {40/bitrate - din_edge/2} 0
+ {40/bitrate + din_edge/2} {din_high}
+ {44/bitrate - din_edge/2} {din_high}
+ {44/bitrate + din_edge/2} 0
+ {46/bitrate - din_edge/2} 0
+ {46/bitrate + din_edge/2} {din_high}
+ {47/bitrate - din_edge/2} {din_high}
+ {47/bitrate + din_edge/2} 0
+ {50/bitrate - din_edge/2} 0
+ {50/bitrate + din_edge/2} {din_high}
+ {51/bitrate - din_edge/2} {din_high}
+ {51/bitrate + din_edge/2} 0
+ {52/bitrate - din_edge/2} 0
+ {52/bitrate + din_edge/2} {din_high}
+ {54/bitrate - din_edge/2} {din_high}
+ {54/bitrate + din_edge/2} 0
+ {56/bitrate - din_edge/2} 0
+ {56/bitrate + din_edge/2} {din_high}
+ {59/bitrate - din_edge/2} {din_high}
+ {59/bitrate + din_edge/2} 0
+ {60/bitrate - din_edge/2} 0
+ {60/bitrate + din_edge/2} {din_high}
+ {61/bitrate - din_edge/2} {din_high}
+ {61/bitrate + din_edge/2} 0
+ {62/bitrate - din_edge/2} 0
+ {62/bitrate + din_edge/2} {din_high}
+ {63/bitrate - din_edge/2} {din_high}
+ {63/bitrate + din_edge/2} 0
+ {65/bitrate - din_edge/2} 0
+ {65/bitrate + din_edge/2} {din_high}
+ {70/bitrate - din_edge/2} {din_high}
+ {70/bitrate + din_edge/2} 0
+ {71/bitrate - din_edge/2} 0
+ {71/bitrate + din_edge/2} {din_high}
+ {72/bitrate - din_edge/2} {din_high}
+ {72/bitrate + din_edge/2} 0
+ {76/bitrate - din_edge/2} 0
+ {76/bitrate + din_edge/2} {din_high}
+ {79/bitrate - din_edge/2} {din_high}
+ {79/bitrate + din_edge/2} 0
+ {82/bitrate - din_edge/2} 0
+ {82/bitrate + din_edge/2} {din_high}
+ {83/bitrate - din_edge/2} {din_high}
+ {83/bitrate + din_edge/2} 0
+ {85/bitrate - din_edge/2} 0
+ {85/bitrate + din_edge/2} {din_high}
+ {86/bitrate - din_edge/2} {din_high}
+ {86/bitrate + din_edge/2} 0
+ {88/bitrate - din_edge/2} 0
+ {88/bitrate + din_edge/2} {din_high}
+ {90/bitrate - din_edge/2} {din_high}
+ {90/bitrate + din_edge/2} 0
+ {91/bitrate - din_edge/2} 0
+ {91/bitrate + din_edge/2} {din_high}
+ {93/bitrate - din_edge/2} {din_high}
+ {93/bitrate + din_edge/2} 0
+ {94/bitrate - din_edge/2} 0
+ {94/bitrate + din_edge/2} {din_high}
+ {95/bitrate - din_edge/2} {din_high}
+ {95/bitrate + din_edge/2} 0
+ {96/bitrate - din_edge/2} 0
+ {96/bitrate + din_edge/2} {din_high}
+ {98/bitrate - din_edge/2} {din_high}
+ {98/bitrate + din_edge/2} 0
+ {99/bitrate - din_edge/2} 0
+ {99/bitrate + din_edge/2} {din_high}
+ {103/bitrate - din_edge/2} {din_high}
+ {103/bitrate + din_edge/2} 0
+ {104/bitrate - din_edge/2} 0
+ {104/bitrate + din_edge/2} {din_high}
+ {106/bitrate - din_edge/2} {din_high}
+ {106/bitrate + din_edge/2} 0
+ {109/bitrate - din_edge/2} 0
+ {109/bitrate + din_edge/2} {din_high}
+ {111/bitrate - din_edge/2} {din_high}
+ {111/bitrate + din_edge/2} 0
+ {112/bitrate - din_edge/2} 0
+ {112/bitrate + din_edge/2} {din_high}
+ {113/bitrate - din_edge/2} {din_high}
+ {113/bitrate + din_edge/2} 0
+ {115/bitrate - din_edge/2} 0
+ {115/bitrate + din_edge/2} {din_high}
+ {116/bitrate - din_edge/2} {din_high}
+ {116/bitrate + din_edge/2} 0
+ {117/bitrate - din_edge/2} 0
+ {117/bitrate + din_edge/2} {din_high}
+ {120/bitrate - din_edge/2} {din_high}
+ {120/bitrate + din_edge/2} 0
+ {121/bitrate - din_edge/2} 0
+ {121/bitrate + din_edge/2} {din_high}
+ {124/bitrate - din_edge/2} {din_high}
+ {124/bitrate + din_edge/2} 0
+ {126/bitrate - din_edge/2} 0
+ {126/bitrate + din_edge/2} {din_high}
+ {128/bitrate - din_edge/2} {din_high}
+ {128/bitrate + din_edge/2} 0
+ {130/bitrate - din_edge/2} 0
+ {130/bitrate + din_edge/2} {din_high}
+ {131/bitrate - din_edge/2} {din_high}
+ {131/bitrate + din_edge/2} 0
+ {132/bitrate - din_edge/2} 0
+ {132/bitrate + din_edge/2} {din_high}
+ {133/bitrate - din_edge/2} {din_high}
+ {133/bitrate + din_edge/2} 0
+ {134/bitrate - din_edge/2} 0
+ {134/bitrate + din_edge/2} {din_high}
+ {135/bitrate - din_edge/2} {din_high}
+ {135/bitrate + din_edge/2} 0
+ {136/bitrate - din_edge/2} 0
+ {136/bitrate + din_edge/2} {din_high})
