"""The rule table against the kit: every value of belt/rules.py R with a kit rule name equals the
value in the kit's Magic tech file and/or KLayout mr deck; entries without a kit counterpart are
listed with their reason; an entry in neither is an error. Drills (tests/drills/rule-*.patch): a
wrong entry of rules.py is caught with the rule name and both values, an unmapped one by name."""
from belt import kitrules, rules


def test_rule_table_equals_the_kit(record):
    compared, bad, none = kitrules.check()
    print("rules.py entries with no kit counterpart:")
    for k, why in none.items():
        print(f"  {k} = {rules.R[k]}: {why}")
    record(errors=len(bad))
    assert bad == [], "\n".join(bad)
    keys = {k for k, _ in compared}
    assert keys | set(none) == set(rules.R)          # every entry accounted for
    assert len(compared) >= len(keys) > 40
    assert {r.source for _, r in compared} == {"magic", "klayout"}

