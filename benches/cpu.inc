* CPU time of the run

.control
* print ngspice's own CPU time so far
* Python reads /proc because the control language cannot pass a dollar sign or braces to awk. It writes
* the figure to a raw file for ngspice to print, because its own output would land inside ngspice's
* buffered output and cut a line in two.
shell python3 -c "import os; f = open('/proc/$$/stat').read().split(); cpu = (int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK'); tab = chr(9); open('cpu_s.raw', 'w').write(chr(10).join(['Title: cpu', 'Date: now', 'Plotname: cpu', 'Flags: real', 'No. Variables: 1', 'No. Points: 1', 'Variables:', tab + '0' + tab + 'cpu_s' + tab + 'time', 'Values:', ' 0' + tab + '%.1f' % cpu, '']))"
load cpu_s.raw > /dev/null
print cpu_s
.endc
