* Espira channel, top level (hand-written SPICE above the xschem leaf cells).
* One fully differential C4 bandpass channel: bias chain, two 5-bit current DACs, the C4 core with
* its common-mode feedback, and two PMOS output followers with shunt feedback. Pins as in the
* architecture plan, section 'Block diagram'. Codes and the range bit are static pins; there is no logic.
.subckt espira_channel vdd vss inp inn outp outn ibias
+ i1b0 i1b1 i1b2 i1b3 i1b4 i4b0 i4b1 i4b2 i4b3 i4b4 rng pd
* Reference chain: the unit currents of both DACs (x8 in range 1) into their diodes at vbp1 and vbp4,
* the followers' pull-up (vbpb) and sink (vbnb) gate lines (a quarter in range 0), vcm. pd at vdd
* stops every current from vdd, and pdb carries it to the DACs' gate-line pull-ups.
Xbias vdd vss ibias rng pd vbp1 vbp4 vbpb vcm vbnb pdb bias_ref
* I1 = (n1 + 3)/3 Iu1 into each vx node (an always-on part of 3 LSB legs and 5 binary bits).
Xdac1 vdd vss vbp1 i1b0 i1b1 i1b2 i1b3 i1b4 vxp vxn pdb dac_i1
* 2 I4 into the pair sources vs, and 2 I4 into each CMFB pair tail, I4 = (n4 + 3)/3 Iu4.
Xdac4 vdd vss vbp4 i4b0 i4b1 i4b2 i4b3 i4b4 vs cmta cmtb pdb dac_i4
* The C4 core: two halves and the CMFB.
Xcore vdd vss inp inn voutp voutn vxp vxn vs cmta cmtb vcm c4_core
* PMOS followers, wells at their sources, each with shunt feedback; both sinks share vbnb. In
* power-down each output is pulled to vss.
Xbufp vdd vss voutp outp vbpb vbnb pd out_buffer
Xbufn vdd vss voutn outn vbpb vbnb pd out_buffer
* Estimated wire loads of the nets between blocks (about 0.1 fF/um of Metal2, the route lengths of
* a floorplan with the DACs beside the core and bias_ref beside the DACs); they go as blocks are drawn
* and the top level is extracted. PMOS gate lines run over their devices' N-wells, so their loads go
* to vdd: to vss they would pull the gates low during a supply ramp and start vcm's loop by themselves.
Cwvxp vxp vss 15f
Cwvxn vxn vss 15f
Cwvs vs vss 15f
Cwcta cmta vss 15f
Cwctb cmtb vss 15f
Cwop voutp vss 10f
Cwon voutn vss 10f
Cwvcm vcm vss 15f
Cwbp1 vbp1 vdd 20f
Cwbp4 vbp4 vdd 20f
Cwbpb vbpb vdd 20f
Cwbnb vbnb vss 20f
Cwpd pd vss 20f
* pdb runs from bias_ref's inverter to the gate-line pull-ups of both DACs
Cwpdb pdb vss 20f
.ends espira_channel
