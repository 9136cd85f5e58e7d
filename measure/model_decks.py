# ----------------------------------------------------------------------------
# model_decks.py  ngspice decks of the model's block runs and frame
# ----------------------------------------------------------------------------

import numpy as np

# Output levels of the gain and follower sweeps, over the signal range
LEVELS = np.round(np.linspace(0.75, 2.52, 13), 4)

# Levels of the path through the core and the bank's AC drive
CAP_LEVEL = 1.3

# Output level of the summing-node and gm probes, that of the tracking noise figure
PROBE_LEVEL = 0.8

# Tracked levels of the injection run, every other level of the sweeps
INJECTION_LEVELS = LEVELS[::2]

# Bus steps of the residue run: each target read after a previous channel at either level
RESIDUE_LEVELS = (0.8, 2.3)

# Harmonics of the 10 MHz ripple square that the transfer is taken at
RIPPLE_FREQUENCIES = (10e6, 30e6, 50e6, 70e6)

# Probe frequencies of the AC sweep
GAIN_FREQUENCY        = 1.0
CAPACITANCE_FREQUENCY = 100e3
GM_FREQUENCY          = 10e3


def tag(level):
    """Instance suffix of a level, such as 075 for 0.75 V."""
    return f"{int(round(level * 1000)):04d}"


def code_levels(code, high="HIGH", low="LOW"):
    """SEL3..SEL0 and SELB3..SELB0 nodes of a feedback code."""
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    return [high if bit else low for bit in bits] + [low if bit else high for bit in bits]


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

# The gain and follower curves are swept on one instance each, so that a mismatch sample gives
# one device's curve and not a copy's draw at every level.

AMPLIFIER_CELLS = """
* Open loop: a 1 PH choke and the level shift VSHIFT close the loop at DC only, the inverting
* input sits on 1 F, and the signal enters at the reference input. The follower sinks get a
* diode load each, as in the channel.
xbias      AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xload_foln IB_FOLN IB_FOLN AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_folp IB_FOLP IB_FOLP AVDD AVDD sg13_hv_pmos w=10u l=2u
vref       REF 0 DC 0.8 AC 1
xamplifier AVDD 0 REF SUM OUT IB_INT IB_CAS integrator_amplifier
vshift     OUT SHIFTED DC 0
lservo     SHIFTED SUM 1e15
cground    SUM 0 1
cload      OUT 0 10p
"""

SUMMING_CELLS = """
* Summing-node capacitance: the output sits on 1 F, so a capacitance to the output counts once,
* as it does beside the feedback bank, and not times the gain.
.subckt model_summing AVDD level=0.8
xbias      AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xload_foln IB_FOLN IB_FOLN AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_folp IB_FOLP IB_FOLP AVDD AVDD sg13_hv_pmos w=10u l=2u
vref       REF 0 0.8
xamplifier AVDD 0 REF SUM OUT IB_INT IB_CAS integrator_amplifier
vshift     OUT SHIFTED {level-0.8}
lservo     SHIFTED HOLD 1e15
cground    HOLD 0 1
vprobe     SUM HOLD DC 0 AC 1
cout       OUT 0 1
.ends model_summing

* Transconductance: the output is held at LEVEL by a source whose current is read.
.subckt model_transconductance AVDD level=0.8
xbias      AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xload_foln IB_FOLN IB_FOLN AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_folp IB_FOLP IB_FOLP AVDD AVDD sg13_hv_pmos w=10u l=2u
vref       REF 0 DC 0.8 AC 1
vsum       SUM 0 0.8
xamplifier AVDD 0 REF SUM OUT IB_INT IB_CAS integrator_amplifier
vout       OUT 0 {level}
.ends model_transconductance
"""

FOLLOWER_CELLS = """
* Precharging its 5 pF bus line, out of reset, with the input on VINPUT
xbias     AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xload_int IB_INT IB_INT AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_cas IB_CAS IB_CAS AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_fol IB_FOLN IB_FOLN AVDD AVDD sg13_hv_pmos w=10u l=2u
vinput    IN 0 DC 0.8 AC 1
vvpre     VPRE 0 0.8
vhigh     HIGH 0 {vdd}
vlow      LOW  0 0
xfollower AVDD 0 IN OUT BUS VPRE IB_FOLP LOW HIGH HIGH LOW precharge_follower
cbus_idle BUS 0 3p
cbus_adc  BUS 0 2p
"""

PASSIVE_CELLS = """
* The summing side sits on a source whose current gives the capacitance from the output.
.subckt model_bank AVDD SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0
vsum  SUM 0 0.8
vvref VREF 0 0.8
vout  OUT 0 DC {cap_level} AC 1
xbank SUM OUT VREF SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 AVDD 0 feedback_bank
.ends model_bank

* 0.2 uA into IN with OUT held at LEVEL gives the string's resistance.
.subckt model_filter AVDD BYP2 BYP1 BYP0 BYPB2 BYPB1 BYPB0 level=1.3
vout    OUT 0 {level}
iforce  0 IN 0.2u
vlow    RST 0 0
xfilter IN OUT BYP2 BYP1 BYP0 BYPB2 BYPB1 BYPB0 RST AVDD AVDD 0 bandwidth_filter
.ends model_filter

* The A after cap on FILT, every other switch open and the followers in reset. FILT or BUSP
* carries the AC drive, so the current gives the sample cap or the core's own bus load.
.subckt model_core AVDD filt_ac=0 bus_ac=0
xbias     AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xload_int IB_INT IB_INT AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_cas IB_CAS IB_CAS AVDD AVDD sg13_hv_pmos w=10u l=2u
vhigh     HIGH 0 {vdd}
vlow      LOW  0 0
vvpre     VPRE 0 0.8
vfilt     FILT 0 DC {cap_level} AC {filt_ac}
vbusp     BUSP 0 DC {cap_level} AC {bus_ac}
vbusn     BUSN 0 0.8
xcore AVDD 0 FILT VPRE BUSN BUSP IB_FOLN IB_FOLP
+ LOW HIGH HIGH LOW LOW HIGH LOW HIGH
+ HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH LOW HIGH readout_core
.ends model_core
"""

PATH_CELLS = """
* Integrator at 133 fF out of reset, BW = 0 and the A after cap tracking, as the ripple bench's
* frames acquire. Each copy has its own supplies, so that only one carries the AC drive. The
* switch controls sit on the supply rails, as the level shifters put them. A 1 PH choke across
* the feedback holds the operating point.
.subckt model_path avdd_ac=0 vss_ac=0
vavdd   AVDD 0 DC {vdd} AC {avdd_ac}
vvss    VSS  0 DC 0 AC {vss_ac}
vvref   VREF_SRC 0 0.8
rvref   VREF_SRC VREF 500
cvref   VREF 0 100n
vvpre   VPRE_SRC 0 0.8
rvpre   VPRE_SRC VPRE 500
cvpre   VPRE 0 100n
cline   LINE 0 30p
rline   LINE IN 1k
ldc     IN INT_OUT 1e15
rhigh   AVDD HIGH 1
rlow    VSS  LOW  1
xbias AVDD VSS IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xintegrator AVDD VSS IN INT_OUT VREF VREF IB_INT IB_CAS
+ LOW HIGH LOW LOW LOW HIGH HIGH HIGH HIGH LOW
+ LOW HIGH HIGH LOW charge_integrator
xfilter INT_OUT FILT HIGH HIGH HIGH LOW LOW LOW LOW HIGH AVDD VSS bandwidth_filter
xcore AVDD VSS FILT VPRE BUSN BUSP IB_FOLN IB_FOLP
+ LOW HIGH HIGH LOW LOW HIGH LOW HIGH
+ HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH LOW HIGH readout_core
cbusn   BUSN 0 5p
cbusp   BUSP 0 5p
.ends model_path
"""

# The held caps of the core copies have no DC path, and the operating point fails without a
# shunt on every node. 100 GOhm is put back for the decks that hold the core, as in the noise
# bench. It adds no noise and loads no node that a figure there reads by more than 0.01 %.
SHUNT = ".option rshunt=1e11"


def deck(title, includes, body, control):
    lines = [f"* {title}"] + [f'.include "{path}"' for path in includes]
    return "\n".join(lines + ["", *body, "", ".control", "set num_threads=1", *control,
                                "rusage time", ".endc", ".end", ""])


def amplifier_deck(header, netlist):
    """Gain against output level at 1 Hz, on one instance."""
    first, last = LEVELS[0] - 0.8, LEVELS[-1] - 0.8
    step = (last - first) / (len(LEVELS) - 1)
    # The levels come from one DC sweep, which starts each point from the last. Each AC run
    # solves its own operating point again, and the gain is kept in a variable, since ngspice's
    # notes on that operating point would interleave with echoes in the log.
    control = [f"dc vshift {first:.4f} {last + step / 2:.4f} {step:.4f}"]
    echoes = []
    for index, level in enumerate(LEVELS):
        control += [f"let miss = v(out)[{index}] - {level:g}", f"set miss_{tag(level)} = $&miss"]
    for level in LEVELS:
        control += [
            f"alter vshift dc = {level - 0.8:.4f}",
            f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
            "let gain = db(v(out) / v(ref))",
            f"set gain_{tag(level)} = $&gain",
        ]
        echoes += [f'echo "block amplifier_level_error_v {level:g} = $miss_{tag(level)}"',
                   f'echo "block amplifier_gain_db {level:g} = $gain_{tag(level)}"']
    return deck("model_amplifier.sp  amplifier gain against output level for the model",
                [header, netlist], [AMPLIFIER_CELLS, "vavdd AVDD 0 {vdd}"], control + echoes)


def summing_deck(header, netlist):
    """Summing-node capacitance and transconductance at the reference level."""
    probe = f"{PROBE_LEVEL:g}"
    body = [SUMMING_CELLS, "vavdd AVDD 0 {vdd}",
            f"xsumming AVDD model_summing level={probe}", f"xtransconductance AVDD model_transconductance level={probe}"]
    control = [
        "op",
        f"let miss = v(xsumming.out) - {probe}",
        f'echo "block summing_level_error_v {probe} = $&miss"',
        f"ac dec 10 {GM_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
        "let capacitance = imag(-i(v.xsumming.vprobe)) / (2 * pi * frequency)",
        f"meas ac summing find capacitance at={CAPACITANCE_FREQUENCY:g}",
        f'echo "block amplifier_input_f {probe} = $&summing"',
        "let conductance = abs(i(v.xtransconductance.vout))",
        f"meas ac transconductance find conductance at={GM_FREQUENCY:g}",
        f'echo "block amplifier_gm_s {probe} = $&transconductance"',
    ]
    return deck("model_summing.sp  amplifier input capacitance and gm for the model", [header, netlist], body, control)


def noise_deck(header, netlist):
    """Amplifier noise referred to its input, with the output at the reference as it tracks."""
    body = [
        "vavdd     AVDD 0 {vdd}",
        "xbias     AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator",
        "xload_foln IB_FOLN IB_FOLN AVDD AVDD sg13_hv_pmos w=10u l=2u",
        "xload_folp IB_FOLP IB_FOLP AVDD AVDD sg13_hv_pmos w=10u l=2u",
        "vnoise    REF 0 DC 0.8 AC 1",
        "xamplifier AVDD 0 REF SUM OUT IB_INT IB_CAS integrator_amplifier",
        "lservo    OUT SUM 1e15",
        "cground   SUM 0 1",
        "cload     OUT 0 10p",
    ]
    control = ["noise v(OUT) vnoise dec 20 1 10meg 1", "set wr_singlescale", "set wr_vecnames", "setplot noise1",
               "wrdata amplifier_noise.txt inoise_spectrum"]
    return deck("model_noise.sp  amplifier input noise for the model", [header, netlist], body, control)


def follower_deck(header, netlist):
    """Follower offset and input capacitance against level, precharging its bus line."""
    body = [FOLLOWER_CELLS, "vavdd AVDD 0 {vdd}"]
    control, echoes = [], []
    for level in LEVELS:
        control += [
            f"alter vinput dc = {level:g}",
            "op",
            f"let offset = v(bus) - {level:g}",
            f"set offset_{tag(level)} = $&offset",
            f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
            "let capacitance = imag(-i(vinput)) / (2 * pi * frequency)",
            f"set input_{tag(level)} = $&capacitance",
        ]
        echoes += [f'echo "block follower_offset_v {level:g} = $offset_{tag(level)}"',
                   f'echo "block follower_input_f {level:g} = $input_{tag(level)}"']
    control += echoes
    return deck("model_follower.sp  follower offset and input capacitance for the model",
                [header, netlist], body, control)


def passive_deck(header, netlist):
    """Feedback capacitance of codes 1 and 15, filter resistance, sample cap and the core's bus load."""
    body = [SHUNT, f".param cap_level={CAP_LEVEL:g}", PASSIVE_CELLS,
            "vavdd AVDD 0 {vdd}", "vhigh HIGH 0 {vdd}", "vlow  LOW  0 0"]
    body += [f"xbank_{code:02d} AVDD {' '.join(code_levels(code))} model_bank" for code in (1, 15)]
    body += ["xfilter_bw0 AVDD HIGH HIGH HIGH LOW LOW LOW model_filter",
             "xfilter_bw3 AVDD LOW LOW LOW HIGH HIGH HIGH model_filter",
             "xcore_sample AVDD model_core filt_ac=1", "xcore_bus AVDD model_core bus_ac=1"]
    control = ["op", "* filter resistance"]
    for setting in (0, 3):
        control.append(f"let resistance = (v(xfilter_bw{setting}.in) - 1.3) / 0.2e-6")
        control.append(f'echo "block filter_ohm {setting} = $&resistance"')
    control += [f"ac dec 10 {CAPACITANCE_FREQUENCY / 10:g} {CAPACITANCE_FREQUENCY:g}", "* feedback capacitance"]
    for code in (1, 15):
        control.append(f"let capacitance = imag(i(v.xbank_{code:02d}.vsum)) / (2 * pi * frequency)")
        control.append(f"meas ac bank_{code:02d} find capacitance at={CAPACITANCE_FREQUENCY:g}")
        control.append(f'echo "block feedback_f {code} = $&bank_{code:02d}"')
    control += [
        "* sample cap and the core's own bus load",
        "let capacitance = imag(-i(v.xcore_sample.vfilt)) / (2 * pi * frequency)",
        f"meas ac sample find capacitance at={CAPACITANCE_FREQUENCY:g}",
        f'echo "block sample_f {CAP_LEVEL:g} = $&sample"',
        "let capacitance = imag(-i(v.xcore_bus.vbusp)) / (2 * pi * frequency)",
        f"meas ac bus_core find capacitance at={CAPACITANCE_FREQUENCY:g}",
        f'echo "block bus_core_f {CAP_LEVEL:g} = $&bus_core"',
    ]
    return deck("model_passive.sp  feedback bank, filter and sample cap for the model",
                [header, netlist], body, control)


def path_deck(header, netlist, integrator):
    """Transfer from AVDD and from VSS to the tracked cap, against its own bottom plate."""
    first, last = RIPPLE_FREQUENCIES[0], RIPPLE_FREQUENCIES[-1]
    body = [SHUNT, PATH_CELLS, "xpath_avdd model_path avdd_ac=1", "xpath_vss model_path vss_ac=1"]
    control = [f"ac lin {len(RIPPLE_FREQUENCIES)} {first:g} {last:g}",
               "let transfer_avdd = abs(v(xpath_avdd.xcore.xbank_cap_a_aft) - v(xpath_avdd.vss))",
               "let transfer_vss = abs(v(xpath_vss.xcore.xbank_cap_a_aft) - v(xpath_vss.vss))"]
    for k, frequency in enumerate(RIPPLE_FREQUENCIES):
        for supply in ("avdd", "vss"):
            control.append(f"meas ac ripple_{supply}_{k} find transfer_{supply} at={frequency:g}")
            control.append(f'echo "block ripple_{supply} {frequency:g} = $&ripple_{supply}_{k}"')
    return deck("model_path.sp  supply transfer to the tracked cap for the model",
                [header, netlist, integrator], body, control)


# ----------------------------------------------------------------------------
# Residue deck
# ----------------------------------------------------------------------------

RESIDUE_CELLS = """
* The follower, settled on its 10 pF input, switches onto its bus line through the channel's
* own buffer and level shifter. Until then a switch holds the bus at the previous channel's
* level PRESET.
.subckt model_precharge AVDD DVDD FBUS_IN PRESET HOLD target=0.8
xbias     AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xload_int IB_INT IB_INT AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_cas IB_CAS IB_CAS AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_fol IB_FOLN IB_FOLN AVDD AVDD sg13_hv_pmos w=10u l=2u
vinput    IN_SRC 0 {target}
rinput    IN_SRC IN 1k
cinput    IN 0 10p
vvpre     VPRE 0 0.8
vlow      LOW  0 0
vhigh     HIGH 0 {vdd}
xswitch   DVDD AVDD FBUS_IN FBUS FBUSB control
xfollower AVDD 0 IN OUT BUS VPRE IB_FOLP LOW HIGH FBUS FBUSB precharge_follower
spreset   BUS PRESET HOLD 0 model_preset
cbus_idle BUS 0 3p
cbus_adc  BUS 0 2p
.ends model_precharge
"""


def residue_deck(header, netlist, control_cell):
    """Bus at the end of the precharge phase, 170 ns after the follower joins it, after a previous
    channel at either level. Both previous levels run on the same instance of each target, so
    that a mismatch sample compares one follower with itself."""
    low, high = RESIDUE_LEVELS[0], RESIDUE_LEVELS[-1]
    body = [RESIDUE_CELLS, "vavdd AVDD 0 {vdd}", "vdvdd DVDD 0 {dvdd}",
            "vfbus FBUS_IN 0 PWL(0 0 10n 0 11n {dvdd})",
            f"vpreset PRESET 0 DC {low:g}",
            "vhold HOLD 0 PWL(0 1 5n 1 6n 0)",
            ".model model_preset sw vt=0.5 vh=0 ron=1 roff=1e15"]
    body += [f"xstep_{tag(target)} AVDD DVDD FBUS_IN PRESET HOLD model_precharge target={target:g}"
             for target in RESIDUE_LEVELS]
    # The error from the target is measured, not the bus itself, since ngspice keeps a measure
    # to seven digits.
    control, echoes = [], []
    for previous in (low, high):
        control += [f"alter vpreset dc = {previous:g}", "tran 1n 200n"]
        for target in RESIDUE_LEVELS:
            name = f"{tag(target)}_{tag(previous)}"
            control += [f"let error = 1e6 * (v(xstep_{tag(target)}.bus) - {target:g})",
                        f"meas tran error_{name} find error at=181n",
                        f"set error_{name} = $&error_{name}"]
    for target in RESIDUE_LEVELS:
        control += [f"let difference = $error_{tag(target)}_{tag(high)} - $error_{tag(target)}_{tag(low)}",
                    f"set difference_{tag(target)} = $&difference"]
        echoes.append(f'echo "block residue_difference_uv {target:g} = $difference_{tag(target)}"')
    return deck("model_residue.sp  follower precharge residue for the model",
                [header, netlist, control_cell], body, control + echoes)


# ----------------------------------------------------------------------------
# Injection deck
# ----------------------------------------------------------------------------

INJECTION_CELLS = """
* The A before cap tracks LEVEL through the filter at BW 0 and opens at 1 us through the
* channel's own buffer and level shifter, as in the injection bench. The other caps track until
* IDLE falls at 0.2 us.
.subckt model_injection AVDD DVDD VPRE LEVEL OPEN IDLE
xbefore   DVDD AVDD OPEN ACQ_BEF  ACQ_BEFB  control
xidle     DVDD AVDD IDLE ACQ_IDLE ACQ_IDLEB control
vhigh     HIGH 0 {vdd}
vlow      LOW  0 0
xbias     AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xload_int IB_INT IB_INT AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_cas IB_CAS IB_CAS AVDD AVDD sg13_hv_pmos w=10u l=2u
xfilter   LEVEL FILT HIGH HIGH HIGH LOW LOW LOW LOW HIGH AVDD 0 bandwidth_filter
xcore     AVDD 0 FILT VPRE BUSN BUSP IB_FOLN IB_FOLP
+ ACQ_BEF ACQ_BEFB ACQ_IDLE ACQ_IDLEB ACQ_IDLE ACQ_IDLEB ACQ_IDLE ACQ_IDLEB
+ HIGH LOW LOW HIGH LOW HIGH HIGH LOW LOW HIGH LOW HIGH readout_core
cbusn     BUSN 0 5p
cbusp     BUSP 0 5p
.ends model_injection
"""


def injection_deck(header, netlist, control_cell):
    """Step that the opening acquisition switch leaves on its 10 pF cap, against the tracked
    level. The levels run on one instance, so that a mismatch sample gives one switch's curve."""
    body = [INJECTION_CELLS, "vavdd AVDD 0 {vdd}", "vdvdd DVDD 0 {dvdd}", "vvpre VPRE 0 0.8",
            f"vlevel LEVEL 0 DC {INJECTION_LEVELS[0]:g}",
            "vopen OPEN 0 PWL(0 {dvdd} 1u {dvdd} 1.002u 0)",
            "vidle IDLE 0 PWL(0 {dvdd} 0.2u {dvdd} 0.202u 0)",
            "xinjection AVDD DVDD VPRE LEVEL OPEN IDLE model_injection"]
    control, echoes = ["save v(xinjection.xcore.xbank_cap_a_bef)"], []
    for level in INJECTION_LEVELS:
        control += [
            f"alter vlevel dc = {level:g}",
            "tran 10n 1.5u",
            "meas tran track find v(xinjection.xcore.xbank_cap_a_bef) at=0.99u",
            "meas tran held find v(xinjection.xcore.xbank_cap_a_bef) at=1.5u",
            "let step = held - track",
            f"set step_{tag(level)} = $&step",
        ]
        echoes.append(f'echo "block injection_step_v {level:g} = $step_{tag(level)}"')
    return deck("model_injection.sp  acquisition switch injection against level for the model",
                [header, netlist, control_cell], body, control + echoes)


# ----------------------------------------------------------------------------
# Frame deck
# ----------------------------------------------------------------------------

def frame_deck(header, netlist, integrator, driven, record, bench_parts):
    """The whole channel over the chain bench's first frame, 1 pC on set A at 2 pF, read in the
    slot of the next frame. The record is the chain bench's, cut after that slot."""
    body = [
        ".param vtest_step=0 arrival=0.5u",
        "vpixel PIXEL 0 PWL(0 0",
        "+ {track0+arrival} 0 {track0+arrival+0.2u} -1 {start1+0.2u} -1 {start1+0.4u} 0)",
        ".tran 10n {start1+1.6u}",
    ]
    control = [
        "save v(busp) v(busn) v(xdut.cap_bus_a)",
        "run",
        "let cds = v(busp) - v(busn)",
        "* read 3 ns before the cap leaves the bus, as the chain bench does",
        "meas tran end_a1 when v(xdut.cap_bus_a)=1.5 fall=1",
        "let at_a1 = end_a1 - 3n",
        "meas tran read_a1 find cds at=$&at_a1",
        'echo "frame cds_out_v 1 = $&read_a1"',
    ]
    return deck("model_frame.sp  whole channel, one 1 pC frame at 2 pF on set A",
                [header, netlist, integrator, driven, record, *bench_parts], body, control)
