"""Conversion logs of a made-up signoff run, for tests."""

LOG = "conversion: running conversion.sp\nc1 = {c1}\nc2 = {c2}\nvt_line_v = {line}\ntwo_point_vt_error_mv = {error}\n"


def make_run(folder, logs):
    for name, text in logs.items():
        log = folder / "spec" / "conversion" / name / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
