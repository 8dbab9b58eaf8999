#!/bin/sh
# CPU seconds of the calling ngspice

# The decks call this through a backquote because this ngspice build prints no CPU
# time of its own, and its analysis times are wall-clock. They name it through a
# setcs variable, because ngspice lowercases the rest of a control line.

# find the nearest ngspice above this shell
pid=$PPID
while [ "$pid" -gt 1 ]; do
  if ! read -r stat < "/proc/$pid/stat"; then
    echo "cpu_seconds.sh: cannot read /proc/$pid/stat" >&2
    exit 1
  fi
  name=${stat#*\(}
  name=${name%\)*}
  fields=${stat##*) }
  set -- $fields

  # print utime + stime, fields 14 and 15 of the stat line
  if [ "$name" = ngspice ]; then
    shift 11
    echo "$1 $2" | awk -v tick="$(getconf CLK_TCK)" '{ printf "%.2f\n", ($1 + $2) / tick }'
    exit 0
  fi
  pid=$2
done
echo "cpu_seconds.sh: no ngspice above process $$" >&2
exit 1
