//! Writers: Magic `.mag`, GDS (gds21) and LEF (lef21), all from one compacted layout.
//! Wells, implants, npc and markers are derived here from the template, the same for every writer.

pub mod gds;
pub mod lef;
pub mod mag;

use crate::layout::{Layout, Rect};
use crate::rules::Rules;

/// Derived template layers (nm): nwell, pwell (VNB marker), hvtp, nsdm, psdm, npc, areaid, boundary.
pub fn derived(l: &Layout, rules: &Rules) -> Vec<Rect> {
    let w = l.width;
    let h = l.height;
    let t = |k: &str| rules.tv(k);
    let r = |layer: &str, x0, y0, x1, y1| Rect { layer: layer.into(), net: String::new(), x0, y0, x1, y1 };
    let mut v = vec![
        r("nwell", -t("nwell_ext"), t("nwell_bottom"), w + t("nwell_ext"), t("nwell_top")),
        r("pwell", 0, 0, w, t("pwell_top")),
        r("hvtp", 0, t("hvtp_bottom"), w, t("hvtp_top")),
        r("nsdm", 0, -t("sdm_ext"), w, t("nsdm_top")),
        r("psdm", 0, t("psdm_bottom"), w, h + t("sdm_ext")),
        r("areaid_sc", 0, 0, w, h),
        r("boundary", 0, 0, w, h),
    ];
    // npc: one strip over all poly contacts of a row, enclosing each by npc.5
    let pl: Vec<&Rect> = l.rects.iter().filter(|r| r.layer == "plicon").collect();
    if !pl.is_empty() {
        let e = rules.rule("npc.5");
        let x0 = pl.iter().map(|r| r.x0).min().unwrap() - e;
        let x1 = pl.iter().map(|r| r.x1).max().unwrap() + e;
        let y0 = pl.iter().map(|r| r.y0).min().unwrap() - e;
        let y1 = pl.iter().map(|r| r.y1).max().unwrap() + e;
        v.push(r("npc", x0, y0, x1, y1));
    }
    v
}
