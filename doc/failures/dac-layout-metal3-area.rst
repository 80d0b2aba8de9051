Short metal3 pieces in the dac
==============================

The drains of a cascode pocket with several finger pairs are joined by a metal3 column. In a
pocket with one pair the column had zero length and left a lone via2 landing of 0.11 um², under
the metal3 minimum area of 0.24 um² (m3.6). The same happened on the TP1 track, whose two
terminals (the leg unit's drain and the pocket's exit) fell 0.16 um apart.

The script now draws the column only for a pocket with two or more pairs, and extends any track
shorter than 0.6 um between its end terminals to 0.6 um.
