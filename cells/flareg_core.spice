.include flareg_inbuf.spice
.include flareg_fvf.spice
.include flareg_amp.spice
.include flareg_slew.spice
.include flareg_bias.spice

.subckt flareg_core VIN VSS VOUT VFB VREF EN DISCH GATE VC_AMP VC_M1

* LOGIC INPUTS
* The pins come from a logic rail that need not be VIN, so each enters through a buffer on VIN
* and no other gate sees it. The first stages' outputs are not needed here, because the bias
* block's own inverters make ENB and DISCHB from the full-swing outputs.
XBUFEN EN EN_BUF EN_BUFB VIN VSS flareg_inbuf
XBUFDISCH DISCH DISCH_BUF DISCH_BUFB VIN VSS flareg_inbuf

XBIAS VIN VSS EN_BUF DISCH_BUF ENB TRACK HOLD HOLDB DOFF VBN VBP flareg_bias
XFVF VIN VSS VOUT VC_M1 GATE VBN VBP EN_BUF ENB HOLD HOLDB DOFF flareg_fvf
XAMP VIN VSS VREF VFB VC_AMP VOUT VBN VBP EN_BUF ENB TRACK HOLD flareg_amp
XSLEW VIN VSS VOUT GATE VBN VBP EN_BUF ENB flareg_slew

.ends flareg_core
