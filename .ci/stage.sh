# stage NAME COMMAND...: runs one stage, prints its wall time, and stops the run when it fails
stage() {
    local name=$1
    shift
    local start=$SECONDS
    echo "== stage $name"
    local status=0
    "$@" || status=$?
    echo "== stage $name: $((SECONDS - start)) s wall, exit $status"
    if [ "$status" -ne 0 ]; then
        echo "== stopped at stage $name"
        exit "$status"
    fi
}
