.include flareg_fvf.spice
.include flareg_amp.spice
.include flareg_slew.spice
.include flareg_bias.spice

.subckt flareg_core VIN VSS VOUT VFB VREF EN DISCH GATE VC_AMP VC_M1
XBIAS VIN VSS EN DISCH ENB TRACK HOLD HOLDB DOFF VBN VBP flareg_bias
XFVF VIN VSS VOUT VC_M1 GATE VBN VBP EN ENB HOLD HOLDB DOFF flareg_fvf
XAMP VIN VSS VREF VFB VC_AMP VOUT VBN VBP EN ENB TRACK HOLD flareg_amp
XSLEW VIN VSS VOUT GATE VBN VBP EN ENB flareg_slew

.ends flareg_core
