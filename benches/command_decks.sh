# Deck helpers of the command benches, sourced by their scripts from the run folder.
#
# A deck is its title line, the corner's models and parameters, the cells, then
# the source's own lines. ngspice expands $ROOT in .include lines but passes
# d_cosim's sim_args on unexpanded and in lower case, so a folder named $root
# leads back to the project.
export ROOT=$root
mkdir -p '$root'
ln -sfn "$root/build" '$root/build'

# A clock phase given to signoff (--at clkphase=...) replaces the deck's own.
phase=${SIGNOFF_CLKPHASE:-$(sed -n 's/^\.param clkphase *= *//p' "$SIGNOFF_HEADER")}

write_deck() {
  local source=$1 target=$2 code=${3:-}
  {
    head -n 1 "$source"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    [ -n "$code" ] && echo ".param term_code = $code"
    if [ -n "$phase" ]; then
      tail -n +2 "$source" | sed "s/^\.param clkphase = .*/.param clkphase = $phase/"
    else
      tail -n +2 "$source"
    fi
  } > "$target"
}

failed() {
  grep -Eq '^(Error|ERROR)|[Ee]rror:|simulation\(s\) aborted|Timestep too small' "$1"
}

# run_deck NAME: NAME.sp into NAME.log, stopping the bench on any error
run_deck() {
  ngspice -b "$1.sp" > "$1.log" 2>&1 || { echo "$1 deck failed" >&2; exit 1; }
  if failed "$1.log"; then echo "$1 deck reported an error" >&2; exit 1; fi
}

# An extracted netlist is flat, with x1/n named x1_n, where a deck probes a
# net inside a sub-block of rx_top.
flatten_probes() {
  if grep -q "${2}_" "$SIGNOFF_NETLIST"; then sed -i "s/xrx\.$2\./xrx.${2}_/g" "$1"; fi
}
