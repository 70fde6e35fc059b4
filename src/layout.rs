//! The compacted cell (`build/NAME.layout`): absolute rectangles in nm on drawn layers, labels, gates.
//! The emitters derive wells, implants, npc and the marker layers from it.

use std::fmt::Write as _;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Rect {
    pub layer: String,
    pub net: String,
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub net: String,
    pub layer: String,
    pub x: i64,
    pub y: i64,
    /// pin direction, or None for an internal node label
    pub pin: Option<String>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Layout {
    pub cell: String,
    pub template: String,
    pub width: i64,
    pub height: i64,
    pub rects: Vec<Rect>,
    pub labels: Vec<Label>,
    /// gate rectangles: device name, is-pfet, x0, y0, x1, y1
    pub devices: Vec<(String, bool, i64, i64, i64, i64)>,
    /// signal pins and their directions
    pub pins: Vec<(String, String)>,
}

impl Layout {
    pub fn to_text(&self) -> String {
        let mut s = String::new();
        let _ = writeln!(s, "# armorflop layout: nm; rect LAYER NET x0 y0 x1 y1");
        let _ = writeln!(s, "cell {}", self.cell);
        let _ = writeln!(s, "template {}", self.template);
        let _ = writeln!(s, "size {} {}", self.width, self.height);
        for (p, d) in &self.pins {
            let _ = writeln!(s, "pin {} {}", p, d);
        }
        for r in &self.rects {
            let net = if r.net.is_empty() { "-" } else { &r.net };
            let _ = writeln!(s, "rect {} {} {} {} {} {}", r.layer, net, r.x0, r.y0, r.x1, r.y1);
        }
        for l in &self.labels {
            let _ = writeln!(s, "label {} {} {} {} {}", l.net, l.layer, l.x, l.y, l.pin.as_deref().unwrap_or("-"));
        }
        for (n, p, x0, y0, x1, y1) in &self.devices {
            let _ = writeln!(s, "device {} {} {} {} {} {}", n, if *p { "p" } else { "n" }, x0, y0, x1, y1);
        }
        s
    }

    pub fn parse(path: &str, text: &str) -> Result<Layout, String> {
        let mut l = Layout { cell: String::new(), template: String::new(), width: 0, height: 0, rects: vec![], labels: vec![], devices: vec![], pins: vec![] };
        for (i, line) in text.lines().enumerate() {
            let t: Vec<&str> = line.split('#').next().unwrap().split_whitespace().collect();
            if t.is_empty() {
                continue;
            }
            let e = |m: &str| format!("{}:{}:1: {}", path, i + 1, m);
            let n = |s: &str| s.parse::<i64>().map_err(|_| e(&format!("bad number `{}`", s)));
            match (t[0], t.len()) {
                ("cell", 2) => l.cell = t[1].into(),
                ("template", 2) => l.template = t[1].into(),
                ("size", 3) => {
                    l.width = n(t[1])?;
                    l.height = n(t[2])?;
                }
                ("pin", 3) => l.pins.push((t[1].into(), t[2].into())),
                ("rect", 7) => l.rects.push(Rect {
                    layer: t[1].into(),
                    net: if t[2] == "-" { String::new() } else { t[2].into() },
                    x0: n(t[3])?,
                    y0: n(t[4])?,
                    x1: n(t[5])?,
                    y1: n(t[6])?,
                }),
                ("label", 6) => l.labels.push(Label { net: t[1].into(), layer: t[2].into(), x: n(t[3])?, y: n(t[4])?, pin: if t[5] == "-" { None } else { Some(t[5].into()) } }),
                ("device", 7) => l.devices.push((t[1].into(), t[2] == "p", n(t[3])?, n(t[4])?, n(t[5])?, n(t[6])?)),
                _ => return Err(e(&format!("unexpected `{}`", line.trim()))),
            }
        }
        if l.cell.is_empty() || l.width <= 0 {
            return Err(format!("{}:1:1: not a layout file (no cell/size)", path));
        }
        Ok(l)
    }
}
