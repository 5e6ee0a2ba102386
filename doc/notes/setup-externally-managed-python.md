# make setup refused by Debian's Python

Seen on 2026-12-25 in a fresh clone run as a new user would run it, with
`env -i HOME= PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin make setup test`.
`make setup` stopped at once with pip's "externally-managed-environment" error, and `make setup
eye` did the same. Only `.ci/run`, which made a virtual environment of its own, got past it.

## Cause

`make setup` ran `python3 -m pip install` on the first `python3` on `PATH`, which there is
Debian's own Python 3.13. Debian marks it externally managed (PEP 668), so pip refuses to
install into it.

## Fix

`make setup` now creates `build/venv` with the machine's `python3` and installs
`requirements.txt` into it, behind the stamp `build/venv/installed`, so a second `make setup`
does nothing until `requirements.txt` changes. The Makefile puts `build/venv/bin` first on
`PATH`, which gives the environment to every target and to the `python3` of signoff's
post-scripts and command benches. `.ci/run` calls the same target and installs `python3-venv`
when `python3 -m venv` fails. Both commands of the README then passed in a fresh clone with
the same empty environment.
