# Commands

Runs as written: `make test`, `make test PYTHON=python3.13`, `time make check-model`,
`taskset -c 2-7 make sizing`, `.venv/bin/python -m lualoopcells.corner_table`,
`.venv/bin/python -m lualoopcells.benches loop --corner slow --ibias 1.2e-6`,
`signoff run signoff/integrator.toml --only pex` and ``signoff sim
signoff/integrator.toml step --corner fast``. Mentions of `signoff`, `signoff/pending`, `ota` and
`make` are no commands to check.

    make
    signoff help

Cannot run as written: `python -m lualoopcells.benches loop`, `make nothere`,
`.venv/bin/python -m lualoopcells.nothere`, `.venv/bin/python -m lualoopcells.kit`,
`.venv/bin/python -m lualoopcells.benches loop --nothere 1`, `signoff nothere`,
`signoff run signoff/nothere.toml`, `signoff sim signoff/integrator.toml nothere`,
`signoff run ... --only pex` and `.venv/bin/python tests/nothere.py`.

    python3 -m lualoopcells.corner_table

It also prints them (python -m lualoopcells.model.report) in prose.
