* tilref_trim: placeholder
.subckt tilref_trim vdd vss pd ngate ncasc tsum trim0 trim1 trim2 trim3 trim4 trim5
.ends tilref_trim
