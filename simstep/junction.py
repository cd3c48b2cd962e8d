def junction(kit, finger_w, nf):
    """Totals of drain (odd columns) and source (even columns) diffusion of an nf-finger device as drawn."""
    rules = kit["rules"]["mos"]
    across = kit["rules"]["tiler"]["column_contacts"]
    row = across * rules["licon"] + (across - 1) * rules["licon_space"]
    column = max(row + 2 * rules["licon_to_gate"], rules["poly_space"])
    end_column = max(column, rules["diff_endcap"])

    # perimeters hold the gate edges, as the kit's models take them (permod = 1)
    totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for k in range(nf + 1):
        width = end_column if k in (0, nf) else column
        side = "d" if k % 2 else "s"
        totals[f"a{side}"] += width * finger_w
        totals[f"p{side}"] += 2 * (width + finger_w)
    return {key: round(value, 6) for key, value in totals.items()}
