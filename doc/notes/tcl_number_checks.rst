Numbers and interpolation in Tcl
================================

While the wrdata reader was written (tclsh 8.6, tcllib 2.0, no corner),
``string is double -strict`` accepted ``NaN`` and ``0x10``, and ``1e999`` became
``Inf``, so a diverged ngspice run that writes ``nan`` would have been read as
data. The reader now takes a field only when it matches a decimal pattern and
converts to a finite value. tcllib's ``interp-linear`` returns the end value for
a time outside its table, which would hide a record that stops short, and it
searches the whole table on each call. Interpolation is therefore done in one
pass over the record, and a time outside it raises an error.
