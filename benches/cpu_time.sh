# cpu seconds of the ngspice run that called this script through its shell command
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(awk '{print $4}' "/proc/$pid/stat")
  if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
    awk -v tick="$(getconf CLK_TCK)" '{printf "cpu_s = %.1f\n", ($14 + $15) / tick}' "/proc/$pid/stat"
    exit 0
  fi
done
echo "Error: cpu_time.sh found no ngspice process above it"
exit 1
