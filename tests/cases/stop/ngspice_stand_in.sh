#!/bin/sh
# Stand-in for ngspice -p: it answers every echo, hangs at tran, and exits at quit or crash
while IFS= read -r line; do
    case "$line" in
        echo*) printf '%s\n' "${line#echo }" ;;
        tran*) exec sleep 86400 ;;
        crash*) exit 3 ;;
        quit*) exit 0 ;;
    esac
done
