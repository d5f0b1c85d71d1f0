# make psrr-record stopped on a missed row

The first `make psrr-record` wrote no record, because `signoff sim` exits non-zero when a row it
prints is missed, and the psrr_vdda row was. The record is meant to hold a missed row too. Each
corner's log now keeps the exit status, and the record script fails instead where a figure it
needs is missing from the bench's own log, so a crashed run still stops the target.
