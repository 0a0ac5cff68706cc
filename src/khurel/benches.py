"""Stage 'benches': writes the ngspice decks that signoff runs on the extracted cells of a configuration.
Each deck feeds its cells from {vdd} and prints or writes what its post-processing reads."""


from . import stamp

# Read SNM (Khurel: architecture, sections 2.3 and 3): one zs_cell, read wordline on, read bitline held at the
# precharge level, write wordline off, write bitlines precharged. Q is forced and QB left free, then QB forced
# and Q free, in one run: alterparam and reset keep the mismatch sample, so one sample gives both curves.
SNM_DECK = """\
* snm: read static noise margin of zs_cell
* {stamp}
.param vdd=1.8
.param r_q=1m r_qb=1e12
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vrbl rbl 0 {{vdd}}
vrwl rwl 0 {{vdd}}
vwwl wwl 0 0
vwbl wbl 0 {{vdd}}
vwblb wblb 0 {{vdd}}
* the forcing source: a fraction of the supply, switched onto Q or QB by a resistor of 1 mOhm or 1 TOhm
vsweep frac 0 0
eforce force 0 frac 0 {{vdd}}
rq force q {{r_q}}
rqb force qb {{r_qb}}
xcell rbl rwl wbl wblb wwl q qb vdd vss zs_cell
.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 1 {step}
wrdata snm_q.dat v(q) v(qb)
alterparam r_q=1e12
alterparam r_qb=1m
reset
dc vsweep 0 1 {step}
wrdata snm_qb.dat v(qb) v(q)
.endc
.end
"""

# 1/400 of the supply: 4.5 mV at 1.8 V, fine against a 120 mV limit.
SNM_STEP = 0.0025


def snm_deck(source):
    return SNM_DECK.format(stamp=stamp.line("benches", source), step=SNM_STEP)


def build(cfg, build_dir):
    folder = build_dir / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "snm.spice"
    path.write_text(snm_deck(f"configs/{cfg.name}.toml"))
    return [path]
