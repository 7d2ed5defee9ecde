#!/bin/sh
echo 'route_violations = 0'
echo 'Error: detailed routing failed' >&2
exit 3
