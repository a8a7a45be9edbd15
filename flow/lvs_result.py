"""Read a KLayout LVS database and write the verdict as a result row.

Usage: python lvs_result.py RUN.lvsdb BLOCK OUT.tsv
measured is 'match' only when every circuit pair, device, net and pin pair
has status Match (MatchWithWarning and Skipped count as mismatch: a warning
is an ambiguity that LVS resolved by guessing), both sides hold devices, and
every schematic top pin is a layout top pin, no two on one net (the deck's strict port mode,
flag_missing_ports, is not kept in the database, so it is redone here: a net
cut off its pin otherwise still "matches" by topology). One exception: the
floating I net of an isolbox (floating_isolbox_i).
detail counts what did not match. Exit code 0 either way (the verdict is data).
"""
import sys
import klayout.db as db

OK = (db.NetlistCrossReference.Match,)


def floating_isolbox_i(pair):
    """A net that is nothing but the I terminal of one isolbox on each side.
    The kit deck connects the I terminal to nBuLay and nBuLay to nothing, so
    it is a net of its own (flow/common.tcl sim_to_cdl); two wells alike on
    the same p-well and substrate nets (the converters' VREF wells) make those
    one-terminal nets interchangeable, and LVS pairs them with a warning. The
    pairing of such a net carries no connection, so it is not a mismatch."""
    if pair.status() != db.NetlistCrossReference.MatchWithWarning:
        return False
    for net in (pair.first(), pair.second()):
        if net is None:
            return False
        terms = list(net.each_terminal())
        if len(terms) != 1 or net.pin_count() != 0 or net.subcircuit_pin_count() != 0:
            return False
        t = terms[0]
        if t.device().device_class().name.lower() != "isolbox" or t.terminal_def().name != "I":
            return False
    return True


def main(lvsdb, block, out):
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    x = lvs.xref()
    bad = {"circuit": 0, "device": 0, "net": 0, "pin": 0}
    ndev = [0, 0]
    pairs = 0
    for c in x.each_circuit_pair():
        pairs += 1
        if c.status() not in OK:
            bad["circuit"] += 1
        for d in x.each_device_pair(c):
            if d.first() is not None:
                ndev[0] += 1
            if d.second() is not None:
                ndev[1] += 1
            if d.status() not in OK:
                bad["device"] += 1
        for n in x.each_net_pair(c):
            if n.status() not in OK and not floating_isolbox_i(n):
                bad["net"] += 1
        for p in x.each_pin_pair(c):
            if p.status() not in OK:
                bad["pin"] += 1
    def top_pins(netlist):
        tops = [c for c in netlist.each_circuit_top_down()][:1]
        return [p.name().upper() for p in tops[0].each_pin()] if tops else []
    # A layout pin may carry several names (labels of subcells on the same net,
    # joined by ','): a schematic pin is present when one layout pin has its
    # name; two schematic pins on one layout pin are a short between ports.
    lpins, spins = top_pins(lvs.netlist()), set(top_pins(lvs.reference))
    lnames = [set(n.split(",")) for n in lpins]
    missing = sorted(p for p in spins if not any(p in names for names in lnames))
    extra = sorted(",".join(sorted(names & spins)) for names in lnames if len(names & spins) > 1)
    good = pairs > 0 and not any(bad.values()) and ndev[0] > 0 and ndev[0] == ndev[1] \
        and not missing and not extra
    detail = "layout_devices=%d schematic_devices=%d " % tuple(ndev) + \
             " ".join(f"{k}_mismatch={v}" for k, v in bad.items()) + \
             f" top_pins_missing={','.join(missing) or '-'} top_pins_shorted={';'.join(extra) or '-'}"
    with open(out, "w") as f:
        f.write("block\tview\tcheck\tcorner\tmeasured\tunit\tdetail\n")
        f.write(f"{block}\tlayout\tlvs\t-\t{'match' if good else 'mismatch'}\t-\t{detail}\n")
    print(f"lvs_result: {block}: {'match' if good else 'mismatch'} ({detail})")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
