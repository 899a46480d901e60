# Deck helpers for command benches, sourced with $work, $SIGNOFF_HEADER and $SIGNOFF_NETLIST set

# build_deck DECK NAME: the deck behind signoff's header and cells, project includes made absolute
build_deck() {
  local deck=$1 name=$2 here
  here=$(cd "$(dirname "$deck")" && pwd)
  {
    echo "* $name behind signoff's header and cells"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    tail -n +2 "$deck" | sed -E "s|^\.include +([^/ ][^ ]*)|.include $here/\1|"
  } > "$work/$name.sp"
}

# run_deck NAME: fails on a crash, an error, a step too small or a transient operating point
run_deck() {
  local name=$1
  if ! (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1); then
    echo "ngspice failed on $name"; tail -20 "$work/$name.log"; return 1
  fi
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector|Transient op' "$work/$name.log"; then
    echo "ngspice reported an error on $name"
    grep -E '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector|Transient op' "$work/$name.log"
    return 1
  fi
}
