import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tgc.trim import CODE_MAX, HIGH_BASE, HIGH_RANGE, LOW_BASE, LOW_RANGE, tap_fractions  # noqa: E402

P = dict(
    il=2.0e-6,            # main string current
    rspan=280e3,
    rscale=1.0,
)
def rlen(r, b=0):
    return ((r - 140.0) / 507.8 - 0.730 * b) / (b + 1)
def res(name, a, b_, r, note, bends=0):
    return f"{name:10s} {a} {b_} vss rppd w=0.5u l={rlen(r, bends):.2f}u" + (f" b={bends}" if bends else "") + f"   ; {note}\n"

def align(text, col=62):
    out = []
    for line in text.splitlines():
        if ';' in line and not line.startswith('*'):
            body, note = line.split(';', 1)
            body = body.rstrip()
            out.append(f"{body:<{col}s} ; {note.strip()}" if len(body) < col else f"{body} ; {note.strip()}")
        else:
            out.append(line)
    return '\n'.join(out) + '\n'

def build(p):
    il = p['il']
    k = p['rscale'] / il
    step_lo = LOW_RANGE / CODE_MAX * k
    step_hi = HIGH_RANGE / CODE_MAX * k
    r_bot = LOW_BASE * k
    r_gap = (HIGH_BASE - LOW_BASE - LOW_RANGE) * k
    L = []
    A = L.append
    A(".subckt ladder vdd vss ibias triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3 vref1 vref2 vref3 vref4 vrefc1 vrefc2 vrefc3 vrefc4 vlo vhi vlo_sense vhi_sense ispan_tia ispan_ca ispan_dyn\n")
    A("\n* BIAS INPUT\n")
    A("XMP_IN     ibias ibias vdd vdd sg13_hv_pmos w=20u l=1u ng=5    ; 10 uA at 0.5 uA/sq, five 4 um fingers like XMP_STR\n")
    A("XMP_CASB1  pcas_mid pcas vdd vdd sg13_hv_pmos w=0.5u l=8u      ; two in series act as one 16 um device, so strong inversion\n")
    A("XMP_CASB2  pcas pcas pcas_mid vdd sg13_hv_pmos w=0.5u l=8u     ; leaves the cascoded PMOS copies 0.5 V of Vsd\n")
    A("XMN_CASB   pcas nbias vss vss sg13_hv_nmos w=0.4u l=2u         ; 0.3 uA\n")
    A("XMP_NB     nbias ibias vdd vdd sg13_hv_pmos w=1u l=1u          ; 0.5 uA\n")
    A("XMN_NB     nbias nbias vss vss sg13_hv_nmos w=1u l=2u          ; NMOS bias diode, 1 uA/sq\n")
    A("XMP_NCB    ncas ibias vdd vdd sg13_hv_pmos w=0.4u l=1u         ; 0.25 uA\n")
    A("XMN_NCB1   ncas_mid ncas vss vss sg13_hv_nmos w=0.5u l=8u      ; two in series act as one 16 um device, so strong inversion\n")
    A("XMN_NCB2   ncas ncas ncas_mid vss sg13_hv_nmos w=0.5u l=8u     ; leaves the cascoded NMOS copies 0.3 V of Vds\n")
    A("\n* MAIN STRING\n")
    A("* Every tap is the mirrored IREF times rppd, so the ends follow the resistor corner.\n")
    A(f"XMP_STR    str_mid ibias vdd vdd sg13_hv_pmos w=4u l=1u        ; {il*1e6:.1f} uA\n")
    A(f"XMP_STRC   hi_tap15 pcas str_mid vdd sg13_hv_pmos w=4u l=0.5u  ; cascode keeps the string current off vdd\n")
    A(res("XR_BOT", "lo_tap0", "vss", r_bot, f"{r_bot/1e3:.1f} kohm, {LOW_BASE*1e3:.0f} mV at the lowest code"))
    for k in range(15):
        A(res(f"XR_LO{k+1}", f"lo_tap{k+1}", f"lo_tap{k}", step_lo, f"{step_lo/1e3:.3f} kohm, {LOW_RANGE/CODE_MAX*1e3:.1f} mV step" if k == 0 else "step"))
    A(res("XR_GAP", "hi_tap0", "lo_tap15", r_gap, f"{r_gap/1e3:.0f} kohm from {LOW_BASE+LOW_RANGE:g} V to {HIGH_BASE:g} V", 9))
    for k in range(15):
        A(res(f"XR_HI{k+1}", f"hi_tap{k+1}", f"hi_tap{k}", step_hi, f"{step_hi/1e3:.3f} kohm, {HIGH_RANGE/CODE_MAX*1e3:.1f} mV step" if k == 0 else "step"))
    for side, bits in (("lo", "triml"), ("hi", "trimh")):
        A(f"\n* {'LOW' if side=='lo' else 'HIGH'} END SELECT\n")
        if side == "lo":
            A("* Bit 0 picks between neighbouring taps, bit 3 between the two halves of the string.\n")
        for b in range(4):
            A(f"XMN_{side.upper()}I{b}   {side}_b{b}n {bits}{b} vss vss sg13_hv_nmos w=0.5u l=0.5u ; complement\n")
            A(f"XMP_{side.upper()}I{b}   {side}_b{b}n {bits}{b} vdd vdd sg13_hv_pmos w=1u l=0.5u   ; complement\n")
            A(f"XMN_{side.upper()}B{b}   {side}_b{b} {side}_b{b}n vss vss sg13_hv_nmos w=0.5u l=0.5u ; buffered true level\n")
            A(f"XMP_{side.upper()}B{b}   {side}_b{b} {side}_b{b}n vdd vdd sg13_hv_pmos w=1u l=0.5u ; buffered true level\n")
        prev = [f"{side}_tap{k}" for k in range(16)]
        for lev in range(4):
            nxt = []
            for j in range(len(prev) // 2):
                out = f"{side}_sel" if lev == 3 else f"{side}_m{lev+1}_{j}"
                zero, one = prev[2*j], prev[2*j+1]
                tag = f"{side.upper()}{lev}{j:x}"
                A(f"XMN_{tag}A  {zero} {side}_b{lev}n {out} vss sg13_hv_nmos w=0.5u l=0.5u ; switch, carries no DC\n")
                A(f"XMP_{tag}A  {zero} {side}_b{lev} {out} vdd sg13_hv_pmos w=1u l=0.5u ; switch\n")
                A(f"XMN_{tag}B  {one} {side}_b{lev} {out} vss sg13_hv_nmos w=0.5u l=0.5u ; switch\n")
                A(f"XMP_{tag}B  {one} {side}_b{lev}n {out} vdd sg13_hv_pmos w=1u l=0.5u ; switch\n")
                nxt.append(out)
            prev = nxt
        A(f"XC_{side.upper()}SEL  {side}_sel vss cap_cmim w=14u l=14u                ; 0.3 pF filters the switch tree\n")

    A("\n* LOW END BUFFER\n")
    A("XMP_LOT    lo_tail ibias vdd vdd sg13_hv_pmos w=1u l=1u        ; 0.5 uA tail\n")
    A("XMP_LO1    lo_diode vlo_sense lo_tail vdd sg13_hv_pmos w=10u l=1u ; PMOS pair takes inputs down to 0.1 V\n")
    A("XMP_LO2    lo_gate lo_sel lo_tail vdd sg13_hv_pmos w=10u l=1u  ; pair\n")
    A("XMN_LO3    lo_diode lo_diode vss vss sg13_hv_nmos w=4u l=2u    ; low-Vgs load keeps the pair saturated at 0.1 V\n")
    A("XMN_LO4    lo_gate lo_diode vss vss sg13_hv_nmos w=4u l=2u     ; load\n")
    A("XMN_LOS    vlo lo_gate vss vss sg13_hv_nmos w=10u l=1u         ; sinks the span current, triode at the lowest codes\n")
    A("XC_LOM     vlo lo_comp cap_cmim w=20u l=20u                    ; 0.6 pF Miller capacitor\n")
    A("XR_LOZ     lo_comp lo_gate vss rppd w=0.5u l=40u               ; 20 kohm Miller zero resistor\n")
    A("XC_LOD     vlo vss cap_cmim w=26u l=26u                      ; 1 pF, without it the Miller network lifts the loop gain above 1 near 300 MHz\n")
    A("Cwire_vlo  vlo vss 30f                                         ; estimated routing\n")
    A("Cwire_vlo_sense vlo_sense vss 10f                              ; estimated routing\n")

    A("\n* HIGH END BUFFER\n")
    A("XMN_HIT    hi_tail nbias vss vss sg13_hv_nmos w=1u l=2u        ; 0.5 uA tail\n")
    A("XMN_HI1    hi_diode vhi_sense hi_tail vss sg13_hv_nmos w=10u l=1u ; NMOS pair takes inputs up to 2.05 V at 3.0 V\n")
    A("XMN_HI2    hi_gate hi_sel hi_tail vss sg13_hv_nmos w=10u l=1u  ; pair\n")
    A("XMP_HI3    hi_diode hi_diode vdd vdd sg13_hv_pmos w=4u l=2u    ; load\n")
    A("XMP_HI4    hi_gate hi_diode vdd vdd sg13_hv_pmos w=4u l=2u     ; load\n")
    A("XMP_HIS    hi_mid hi_gate vdd vdd sg13_hv_pmos w=10u l=1u ng=10 ; sources the span current, ten fingers like XMP_SPC\n")
    A("XMP_HISC   vhi pcas hi_mid vdd sg13_hv_pmos w=10u l=0.5u ng=10 ; cascode, so the copy below sees the same Vds\n")
    A("XC_HIM     vhi hi_comp cap_cmim w=20u l=20u                    ; 0.6 pF Miller capacitor\n")
    A("XR_HIZ     hi_comp hi_gate vss rppd w=0.5u l=40u               ; 20 kohm Miller zero resistor\n")
    A("XC_HID     vhi vss cap_cmim w=26u l=26u                      ; 1 pF, as on vlo\n")
    A("Cwire_vhi  vhi vss 30f                                         ; estimated routing\n")
    A("Cwire_vhi_sense vhi_sense vss 10f                              ; estimated routing\n")

    A("\n* INTERPOLATION STRING\n")
    tia, ca = tap_fractions()
    A("* The TIA's references (vref) sit at the centres of four intervals graded 1.06 : 1 : 1 : 1.06 from the\n")
    A("* low end, the CA's (vrefc) half an outer interval higher, so each CA transition falls between two\n")
    A("* TIA transitions.\n")
    A("* Tap fractions of the span: " + ", ".join(f"{f:.4f}" for f in sorted(list(tia) + list(ca))) + ".\n")
    taps = sorted([(f, f"vref{k+1}") for k, f in enumerate(tia)] + [(f, f"vrefc{k+1}") for k, f in enumerate(ca)])
    nodes = ["vlo"] + [name for _, name in taps] + ["vhi"]
    fractions = [0.0] + [f for f, _ in taps] + [1.0]
    for k in range(len(nodes) - 1):
        r = (fractions[k + 1] - fractions[k]) * p['rspan']
        A(res(f"XR_SPAN{k+1}", nodes[k+1], nodes[k], r, f"{r/1e3:.2f} kohm"))
    for name in nodes[1:-1]:
        A(f"Cwire_{name} {name} vss 50f                                 ; estimated routing to the steering networks\n")

    A("\n* SPAN CURRENT COPIES\n")
    A("* XMP_HIS carries exactly the string current, so the copies follow the trimmed span.\n")
    A("XMP_SPC    spc_mid hi_gate vdd vdd sg13_hv_pmos w=1u l=1u      ; a tenth of the span current\n")
    A("XMP_SPCC   spc_in pcas spc_mid vdd sg13_hv_pmos w=1u l=0.5u    ; cascode as on XMP_HIS\n")
    A("XMN_SPI    spi_mid spc_in vss vss sg13_hv_nmos w=1u l=2u       ; cascoded diode, 1:10 to each output\n")
    A("XMN_SPIC   spc_in ncas spi_mid vss sg13_hv_nmos w=1u l=1u      ; cascode, L = 1 um for low DIBL\n")
    for nm in ("tia", "ca", "dyn"):
        A(f"XMN_SP{nm.upper():4s} sp{nm}_mid spc_in vss vss sg13_hv_nmos w=10u l=2u ng=10 ; 1:1 copy of the span current, ten fingers like XMN_SPI\n")
        A(f"XMN_SP{nm.upper()}C ispan_{nm} ncas sp{nm}_mid vss sg13_hv_nmos w=10u l=1u ng=10 ; cascode\n")
        A(f"Cwire_ispan_{nm} ispan_{nm} vss 30f                            ; estimated routing\n")
    A(".ends ladder\n")
    return align(''.join(L))

if __name__ == '__main__':
    for a in sys.argv[1:]:
        k, v = a.split('='); P[k] = float(v)
    settings = ' '.join(sys.argv[1:])
    target = Path(__file__).resolve().parent.parent / 'ladder.spice'
    note = f"* Generated by netlist/gen/ladder_gen.py {settings}; edit the generator, not this file.\n"
    target.write_text(note + build(P))
