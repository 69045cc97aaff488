#!/bin/bash
# Draws bitcell9t at each size set below in a scratch copy of the project and runs signoff's drc and lvs there.
# From the project's root, after make build: tests/cases/bitcell_sizes/sweep.sh > tests/cases/bitcell_sizes/sweep.txt
set -u
root=$(pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# name, then w and l of access, pull_down, pull_up and read, in um
sizes="present 0.42 0.15 0.55 0.15 0.42 0.15 0.42 0.15
equal 0.55 0.15 0.55 0.15 0.42 0.15 0.42 0.15
access_wide 0.84 0.15 0.55 0.15 0.42 0.15 0.42 0.15
access_long 0.42 1.8 0.55 0.15 0.42 0.15 0.42 0.15
pull_down_wide 0.42 0.15 0.84 0.15 0.42 0.15 0.42 0.15
pull_down_long 0.42 0.15 0.55 0.3 0.42 0.15 0.42 0.15
pull_up_long 0.42 0.15 0.55 0.15 0.55 0.5 0.42 0.15
read_long 0.42 0.15 0.55 0.15 0.42 0.15 0.42 0.5
all_wider 0.6 0.2 1.0 0.15 0.55 0.2 0.84 0.3
study_first_trial 0.84 0.15 5.25 0.15 0.42 0.15 0.42 0.15
narrow 0.42 0.15 0.42 0.15 0.42 0.15 0.42 0.15"

echo "# written by sweep.sh beside this file, at commit $(git -C "$root" rev-parse --short HEAD)"
echo "$sizes" | while read -r name aw al nw nl pw pl rw rl; do
    copy="$scratch/$name"
    mkdir -p "$copy"
    git -C "$root" ls-files -z | (cd "$root" && xargs -0 cp --parents -t "$copy")
    ln -s "$root/.venv" "$copy/.venv"
    printf '[access]\nw = %s\nl = %s\n[pull_down]\nw = %s\nl = %s\n[pull_up]\nw = %s\nl = %s\n[read]\nw = %s\nl = %s\n' \
        "$aw" "$al" "$nw" "$nl" "$pw" "$pl" "$rw" "$rl" > "$copy/cells/bitcell9t.toml"
    cd "$copy"
    if ! built=$(.venv/bin/python -m lertile.build build 2>&1); then
        echo "$name: refused: $(echo "$built" | tail -1)"
        cd "$root"
        continue
    fi
    size=$(echo "$built" | grep "built bitcell9t" | sed 's/built bitcell9t: //')
    checks=$(signoff run signoff/sram9t.toml --only drc,lvs 2>&1)
    drc=$(echo "$checks" | grep -E '^(PASS|FAIL|OPEN) +drc' | awk '{print $1}')
    lvs=$(echo "$checks" | grep -E '^ +fail bitcell9t:' | head -1)
    echo "$name: $size, drc ${drc:-not run}, lvs of bitcell9t ${lvs:+fail}${lvs:-pass}"
    echo "$checks" | grep -E '^ +fail bitcell9t' | sed 's/^ */    /'
    cd "$root"
done
