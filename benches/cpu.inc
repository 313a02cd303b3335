* CPU time of the run

.control
* print ngspice's own CPU time so far
* Python reads /proc because the control language cannot pass a dollar sign or braces to awk.
shell python3 -c "import os; f = open('/proc/$$/stat').read().split(); print('cpu_s', '%.1f' % ((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK')), sep=chr(32) + chr(61) + chr(32))"
.endc
