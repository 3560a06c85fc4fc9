* Baysonde trim on a copy whose folding resistors differ by skew percent, to give the search a real offset
.include trim.inc
* R_F is 2117 Ohm at tt (ten units); a plain resistor across one side lowers it by skew percent there
* (it does not follow the resistor corners, so the skew moves a little with them).
* skew > 0 lowers the foldn side, skew < 0 the foldp side.
.param skew=5
.param rf_tt=2117
rskewp xdut.foldp 0 {skew < 0 ? rf_tt*(100+skew)/(-skew) : 1e15}
rskewn xdut.foldn 0 {skew > 0 ? rf_tt*(100-skew)/skew : 1e15}
.end
