.subckt rx_term pad vref vddq vss
* 100 ohm each way: the 50 ohm centre-tapped termination
Rup pad vddq {100*rspread}
Rdown pad vss {100*rspread}
* pad and esd capacitance of the receiving end
Cpad pad vss {cpad*cspread}
* 5k each way: vddq/2 for 70 uA
Rref_up vddq vref {5k*rspread}
Rref_down vref vss {5k*rspread}
* split 1:3 so that vref follows a quarter of the vddq bounce, as the pad does;
* 2 pF against 2.5k puts the corner near 32 MHz, far below the package resonance
Cref_up vref vddq {0.5p*cspread}
Cref_down vref vss {1.5p*cspread}
Cw_pad pad vss {cwire}
Cw_vref vref vss {cwire}
.ends rx_term
