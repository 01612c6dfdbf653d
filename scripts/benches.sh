#!/usr/bin/env bash
# Runs each named bench at tt with no mismatch and prints its table. Every bench runs. The exit
# is non-zero if a run failed or a row missed that signoff/pending does not list by its own key.
set -u

failed=()
open=()
mkdir -p build/benches

for bench in "$@"; do
	echo "== bench $bench at tt"
	log="build/benches/$bench.log"
	signoff sim signoff/moivo.toml "$bench" --corner tt --samples 0 > "$log" 2>&1
	status=$?
	cat "$log"
	table="build/signoff/moivo.sim.$bench/spec/table.md"
	[ -s "$table" ] && cat "$table"
	[ "$status" -eq 0 ] && continue

	# a non-zero exit is accepted only when every miss is an open row
	missed=$(sed -n 's/^row \([A-Za-z0-9_]*\), missed.*/\1/p' "$log" | sort -u)
	if [ -z "$missed" ] || [ ! -s "$table" ]; then
		failed+=("$bench (the run failed, see $log)")
		continue
	fi
	for row in $missed; do
		if grep -q "^moivo:spec:$row " signoff/pending; then
			open+=("$row")
		else
			failed+=("$bench: row $row")
		fi
	done
done

echo "== benches done"
[ ${#open[@]} -gt 0 ] && echo "missed rows open in signoff/pending: ${open[*]}"
if [ ${#failed[@]} -gt 0 ]; then
	printf 'failed: %s\n' "${failed[@]}"
	exit 1
fi
exit 0
