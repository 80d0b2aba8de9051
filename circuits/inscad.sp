* Inscad analog top level
.subckt inscad INP INN IREF CLK TRACK EN_P1 EN_P2 EN_P3 EN_P4 EN_P5 EN_P6 EN_P7
+ EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 CMP CLK_SAR START VDD VSS

* bias and clocks
Xbias IREF VBN VGL VCS VCN START VDD VSS bias
Xclkgen CLK PH_SAMPLE PH_COMPARE STROBE CLK_SAR VBN VDD VSS clkgen

* input track-and-holds
XthP INP ACCP TRACK VCN VDD VSS th
XthN INN ACCN TRACK VCN VDD VSS th

* ladders with steering
Xdac VBN VGL VCS ACCP ACCN EN_P1 EN_P2 EN_P3 EN_P4 EN_P5 EN_P6 EN_P7
+ EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 VDD VSS dac

* comparator
Xcomparator ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD VSS comparator

* wire estimates between blocks
* The accumulator nodes run from both track-and-holds past 14 steering cells to the comparator.
Cw_accp ACCP VSS 15f
Cw_accn ACCN VSS 15f
Cw_vbn VBN VSS 10f
Cw_vgl VGL VSS 10f
Cw_vcs VCS VSS 10f
Cw_vcn VCN VSS 5f
Cw_sample PH_SAMPLE VSS 5f
Cw_compare PH_COMPARE VSS 5f
Cw_strobe STROBE VSS 5f
.ends inscad
