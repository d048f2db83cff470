: "${stage_file:=build/ci/stages.txt}"

# stage NAME COMMAND...: runs the command, appends 'NAME USER_S SYSTEM_S WALL_S'
# to $stage_file and returns the command's status.
# times is read here in the calling shell, never in a pipeline, because a
# subshell counts only its own children. Its children line covers every
# process the command waited for, tee and the flow's tools among them.
stage() {
    local name=$1 status=0 start end
    shift
    [ -n "${EPOCHREALTIME:-}" ] || { echo "stage: no EPOCHREALTIME, bash 5 is needed"; return 1; }
    mkdir -p "$(dirname "$stage_file")"

    start=${EPOCHREALTIME/[.,]/}
    times > "$stage_file.before"
    "$@" || status=$?
    times > "$stage_file.after"
    end=${EPOCHREALTIME/[.,]/}

    # times writes 1m2.345s, with the locale's decimal point
    awk -v name="$name" -v wall="$((end - start))" '
        function seconds(field, parts) {
            sub(/s$/, "", field)
            sub(/,/, ".", field)
            split(field, parts, "m")
            return parts[1] * 60 + parts[2]
        }
        FNR == 2 && NR == FNR { user = -seconds($1); kernel = -seconds($2) }
        FNR == 2 && NR != FNR { user += seconds($1); kernel += seconds($2); read = 1 }
        END {
            if (!read) exit 1
            printf "%s %.3f %.3f %.3f\n", name, user, kernel, wall / 1e6
        }' "$stage_file.before" "$stage_file.after" >> "$stage_file" ||
        { echo "stage: $name was not recorded in $stage_file"; return 1; }
    rm -f "$stage_file.before" "$stage_file.after"
    return "$status"
}
