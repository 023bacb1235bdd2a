# The range compare of the check scripts, sourced by them.
isnum() { [[ "$1" =~ ^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]]; }
check() {  # NAME VALUE LO HI
    if [ -z "$2" ]; then echo "FAIL $1 no value printed"; return; fi
    if ! isnum "$2"; then echo "FAIL $1 '$2' is no number"; return; fi
    if awk -v v="$2" -v lo="$3" -v hi="$4" 'BEGIN{exit !(v>=lo && v<=hi)}'; then echo "PASS $1 $2 in [$3, $4]"
    else echo "FAIL $1 $2 not in [$3, $4]"; fi
}
