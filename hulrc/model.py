"""Real-number model of the loop: its parameters, and the runs of hulrc_model.sv."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Params:
    """Block values at one corner, temperature and supply, from block runs there."""

    vdd: float            # V
    temp: float           # C
    v_ref: float          # V
    r_out: float          # R_REF with R2 shorted, ohm
    r_in: float           # R_REF with R2 in circuit, ohm
    c_s: float            # one switched capacitor, F
    c_f: float            # capacitance held on v_f, F
    q_s: float            # voltage that a C_S brings to the charge sharing, V
    gm: float             # OTA transconductance, S
    c_int: float          # capacitance on v_c, F
    offset: float         # OTA raw input offset in chop state 0 (state 1 gives -offset), V
    chop_term: float      # OTA lock against the charge balance at chop_code, as an input offset, V
    chop_code: int        # code of the fixed-clock run that measured q_s and chop_term
    vco_control: tuple    # v_c points of the VCO's law, rising, V
    vco_hz: tuple         # clk_out frequency at those points, Hz
