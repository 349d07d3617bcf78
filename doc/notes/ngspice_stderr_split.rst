ngspice notes inside a result line
==================================

The trim search of the command benches echoes one result line a code. In the
first top run at tt the line of code 53 was cut in two by "Starting dynamic gmin
stepping", which ngspice writes to stderr while stdout is still buffered, and
the bench stopped with no result for that code.

bench::run now sends stdout and stderr of ngspice to two files. Results are
read from stdout alone, and both files are searched for error lines.
