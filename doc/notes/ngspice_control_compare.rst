Comparisons in ngspice control blocks
=====================================

In tests/cases/ctrl_cosim.sp (no corner) the check ``if count <> 70`` printed
"ambiguous output redirect", skipped the comparison, and the deck still printed
its pass line. The control language takes ``<`` and ``>`` on an if or let line
as redirection. The deck now compares with ``lt``, ``gt`` and ``ne``, and sets
every measured value beforehand to one that fails its check, because a failed
measure leaves the vector as it was.
