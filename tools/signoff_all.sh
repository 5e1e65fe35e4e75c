#!/usr/bin/env bash
# Runs `signoff run` on every configuration in signoff/ at once, the longest first, each with
# its log in build/ci/; the wall times go to build/ci/times.txt for the README's run-time table.
set -u
cd "$(dirname "$0")/.."

# LONGEST FIRST
# The models configuration waits for every drawn block's extraction and then runs the
# whole-ADC benches; the others are one block each.
ORDER="caudal_sar sar_dac sar_core sar_switch"
JOBS_caudal_sar=$(nproc)

mkdir -p build/ci
rm -f build/ci/*.log build/ci/times.txt
configs=()
for config in $(ls signoff/*.toml | grep -v '\.limits\.toml$'); do
  name=$(basename "$config" .toml)
  case " $ORDER " in
    *" $name "*) ;;
    *) echo "signoff_all: $config is not in the run order"; exit 1 ;;
  esac
done
for name in $ORDER; do
  [ -f "signoff/$name.toml" ] || { echo "signoff_all: signoff/$name.toml is missing"; exit 1; }
  configs+=("$name")
done

# RUN
echo "cores $(nproc)" > build/ci/times.txt
echo "start $(date +%s)" >> build/ci/times.txt
pids=()
for name in "${configs[@]}"; do
  jobs_var="JOBS_$name"
  jobs=${!jobs_var:-2}
  (
    start=$(date +%s)
    signoff run "signoff/$name.toml" -j "$jobs" > "build/ci/$name.log" 2>&1
    status=$?
    echo "config $name $start $(date +%s) $status" >> build/ci/times.txt
    exit $status
  ) &
  pids+=($!)
done
status=0
for pid in "${pids[@]}"; do
  wait "$pid" || status=1
done
echo "end $(date +%s)" >> build/ci/times.txt

# LOGS
for name in "${configs[@]}"; do
  echo "==== signoff run signoff/$name.toml"
  cat "build/ci/$name.log"
  echo
done
cat build/ci/times.txt
exit $status
