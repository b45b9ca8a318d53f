# Stands in for ngspice in a test: prints an error and exits non-zero
echo "Error: unknown subckt: xdut drain gate source bulk sky130_fd_pr__nokit"
exit 1
